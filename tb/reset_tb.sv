`timescale 1ns / 1ps

module reset_tb;

    // CLOCK AND DUT
    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       mode, range_a, range_b, update, cal_start, comp;
    logic [7:0] din;

    logic       strobe;
    logic [7:0] code;
    logic [4:0] trim;
    logic       mode_q, range_a_q, range_b_q;
    logic       busy, cal_done, cal_err;
    logic [7:0] cal_code;

    always #125 clk = ~clk;

    controller dut (.*);

    // OUTPUT VECTOR
    localparam int WIDTH = 28;
    logic [WIDTH-1:0] outputs;
    logic [WIDTH-1:0] unknown_seen = '0;

    assign outputs = {strobe, code, trim, mode_q, range_a_q, range_b_q,
                      busy, cal_done, cal_err, cal_code};

    task automatic sample();
        for (int i = 0; i < WIDTH; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown_seen[i] = 1'b1;
    endtask

    // RANDOM INPUTS
    // Inputs are random but never x, and cal_start is pulsed often enough to start searches.
    int seed = 7;

    task automatic randomize_inputs();
        mode      = $urandom(seed) % 8 == 0;
        range_a   = $urandom(seed) % 2;
        range_b   = $urandom(seed) % 2;
        din       = $urandom(seed);
        update    = $urandom(seed) % 16 == 0;
        cal_start = $urandom(seed) % 32 == 0;
        comp      = $urandom(seed) % 2;
    endtask

    // SEQUENCE
    // The first reset is applied while the inputs already toggle and every flop is x.
    // Later resets land at random points, inside searches too.
    initial begin
        int count;

        void'($urandom(seed));
        randomize_inputs();
        repeat (3) begin
            @(negedge clk);
            randomize_inputs();
        end

        for (int round = 0; round < 20; round++) begin
            #($urandom(seed) % 200 + 10);
            rst_n = 1'b0;
            #1 sample();
            repeat (2) begin
                @(negedge clk);
                randomize_inputs();
                sample();
            end
            #($urandom(seed) % 200 + 10);
            rst_n = 1'b1;
            repeat (300 + $urandom(seed) % 400) begin
                @(negedge clk);
                sample();
                randomize_inputs();
                @(posedge clk);
                #1 sample();
            end
        end

        count = 0;
        for (int i = 0; i < WIDTH; i++)
            if (unknown_seen[i])
                count++;
        if (count != 0)
            $display("unknown output bits (MSB strobe, LSB cal_code[0]): %b", unknown_seen);
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
