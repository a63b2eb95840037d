// Controller with its ports packed into one input and one output vector for ngspice d_cosim.

`timescale 1ns / 1ps

// d_cosim binds ports by position, not name, and the first node of each
// list in the deck is the most significant bit of its vector.
module controller_cosim #(
    parameter int SETTLE_CYCLES = 80
) (
    input  logic [15:0] inputs,   // clk rst_n mode range_a range_b update cal_start comp din[7:0]
    output logic [27:0] outputs   // strobe busy cal_done cal_err mode_q range_a_q range_b_q trim[4:0] code[7:0] cal_code[7:0]
);

    logic       strobe;
    logic [7:0] code;
    logic [4:0] trim;
    logic       mode_q, range_a_q, range_b_q;
    logic       busy, cal_done, cal_err;
    logic [7:0] cal_code;

    controller #(.SETTLE_CYCLES(SETTLE_CYCLES)) core (
        .clk       (inputs[15]),
        .rst_n     (inputs[14]),
        .mode      (inputs[13]),
        .range_a   (inputs[12]),
        .range_b   (inputs[11]),
        .update    (inputs[10]),
        .cal_start (inputs[9]),
        .comp      (inputs[8]),
        .din       (inputs[7:0]),
        .strobe    (strobe),
        .code      (code),
        .trim      (trim),
        .mode_q    (mode_q),
        .range_a_q (range_a_q),
        .range_b_q (range_b_q),
        .busy      (busy),
        .cal_done  (cal_done),
        .cal_err   (cal_err),
        .cal_code  (cal_code)
    );

    assign outputs = {strobe, busy, cal_done, cal_err, mode_q, range_a_q, range_b_q,
                      trim, code, cal_code};

endmodule
