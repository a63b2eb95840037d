// Range-trim and code search of MISTRIM against its comparator, with the host interface.

`timescale 1ns / 1ps

module controller #(
    parameter int SETTLE_CYCLES = 80           // 20 us bias wait at 4 MHz
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       mode,
    input  logic       range_a,
    input  logic       range_b,
    input  logic [7:0] din,
    input  logic       update,
    input  logic       cal_start,
    input  logic       comp,
    output logic       strobe,
    output logic [7:0] code,
    output logic [4:0] trim,
    output logic       mode_q,
    output logic       range_a_q,
    output logic       range_b_q,
    output logic       busy,
    output logic       cal_done,
    output logic       cal_err,
    output logic [7:0] cal_code
);

    // PARAMETERS
    localparam int STROBE_TICK   = 6;          // 1.5 us from a change to the strobe
    localparam logic [4:0] TRIM_RESET   = 5'd10;
    localparam logic [7:0] NOMINAL_HIGH = 8'd48;
    localparam logic [7:0] NOMINAL_LOW  = 8'd64;

    // busy is bit 2 of the state
    localparam logic [2:0] S_SETTLE = 3'b000;  // bias wait
    localparam logic [2:0] S_IDLE   = 3'b001;
    localparam logic [2:0] S_HELD   = 3'b100;  // bias wait with a start taken
    localparam logic [2:0] S_TRIM   = 3'b101;
    localparam logic [2:0] S_CODE   = 3'b110;

    // RESET SYNCHRONISER
    logic [1:0] reset_sync;
    logic       reset_n;                       // asserted with rst_n, released on a clock

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // HOST SYNCHRONISERS
    // These flops are cleared by rst_n itself and sample the pins while reset_n is still low,
    // so a CAL_START that is already high when reset is released counts as a start edge.
    logic cal_start_meta, cal_start_sync;
    logic update_meta, update_sync;
    logic mode_meta, mode_sync;
    logic range_a_meta, range_a_sync;
    logic range_b_meta, range_b_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cal_start_meta <= 1'b0;
            cal_start_sync <= 1'b0;
            update_meta    <= 1'b0;
            update_sync    <= 1'b0;
            mode_meta      <= 1'b0;
            mode_sync      <= 1'b0;
            range_a_meta   <= 1'b0;
            range_a_sync   <= 1'b0;
            range_b_meta   <= 1'b0;
            range_b_sync   <= 1'b0;
        end else begin
            cal_start_meta <= cal_start;
            cal_start_sync <= cal_start_meta;
            update_meta    <= update;
            update_sync    <= update_meta;
            mode_meta      <= mode;
            mode_sync      <= mode_meta;
            range_a_meta   <= range_a;
            range_a_sync   <= range_a_meta;
            range_b_meta   <= range_b;
            range_b_sync   <= range_b_meta;
        end
    end

    // REGISTERS
    logic [2:0] state;
    logic [6:0] settle_count;
    logic [2:0] tick;                          // clocks since the last change
    logic [2:0] bit_index;                     // bit under test
    logic       update_pending;                // host update held while busy
    logic [7:0] din_held;
    logic       cal_start_last;
    logic       start_request;                 // start edge seen outside a search

    assign busy = state[2];

    // START DECODE
    // A start is the rising edge of the synchronised cal_start, so a level held high runs one
    // search. The edge is judged one clock after it is seen, against the MODE pin and mode_q,
    // so a MODE change made with CAL_START is caught even if its synchroniser resolves one
    // clock later.
    logic start_edge;
    logic start_taken;
    logic start_refused;
    logic settle_done;
    logic search_begin;

    assign start_edge    = cal_start_sync && !cal_start_last;
    assign start_refused = start_request && (mode_sync || mode_q);
    assign start_taken   = start_request && !mode_sync && !mode_q;
    assign settle_done   = settle_count == 7'(SETTLE_CYCLES - 1);
    assign search_begin  = (state == S_IDLE && start_taken) ||
                           (state == S_SETTLE && settle_done && start_taken) ||
                           (state == S_HELD && settle_done);

    // CONTROL
    // cal_done and cal_err hold until reset or the next start outside a search, which clears
    // both. A refused start (dual mode) then sets cal_err alone. A finished code search sets
    // cal_done, and cal_err as well when the result is 0 or 255.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state          <= S_SETTLE;
            settle_count   <= '0;
            tick           <= '0;
            bit_index      <= '0;
            update_pending <= 1'b0;
            din_held       <= '0;
            cal_start_last <= 1'b0;
            start_request  <= 1'b0;
            strobe         <= 1'b0;
            code           <= '0;
            trim           <= TRIM_RESET;
            mode_q         <= 1'b0;
            range_a_q      <= 1'b0;
            range_b_q      <= 1'b0;
            cal_done       <= 1'b0;
            cal_err        <= 1'b0;
            cal_code       <= '0;
        end else begin
            cal_start_last <= cal_start_sync;
            start_request  <= start_edge && !busy;

            // held configuration
            if (!busy && !start_taken) begin
                mode_q    <= mode_sync;
                range_a_q <= range_a_sync;
                range_b_q <= range_b_sync;
            end

            // host updates
            if (busy || start_taken) begin
                if (update_sync) begin
                    update_pending <= 1'b1;
                    din_held       <= din;
                end
            end else if (update_sync) begin
                code           <= din;
                update_pending <= 1'b0;
            end else if (update_pending) begin
                code           <= din_held;
                update_pending <= 1'b0;
            end

            // start requests
            if (start_taken || start_refused) begin
                cal_done <= 1'b0;
                cal_err  <= start_refused;
            end

            case (state)
                S_SETTLE: begin
                    if (settle_done)
                        state <= S_IDLE;
                    else begin
                        settle_count <= settle_count + 7'd1;
                        if (start_taken)
                            state <= S_HELD;
                    end
                end

                S_HELD: begin
                    if (!settle_done)
                        settle_count <= settle_count + 7'd1;
                end

                S_IDLE: ;

                S_TRIM: begin
                    tick   <= tick + 3'd1;
                    strobe <= (tick == 3'(STROBE_TICK - 1));
                    if (tick == 3'(STROBE_TICK)) begin
                        tick   <= '0;
                        strobe <= 1'b0;
                        if (comp)
                            trim[bit_index] <= 1'b0;
                        if (bit_index == 3'd0) begin
                            state     <= S_CODE;
                            bit_index <= 3'd7;
                            code      <= 8'b1000_0000;
                        end else begin
                            bit_index              <= bit_index - 3'd1;
                            trim[bit_index - 3'd1] <= 1'b1;
                        end
                    end
                end

                S_CODE: begin
                    tick   <= tick + 3'd1;
                    strobe <= (tick == 3'(STROBE_TICK - 1));
                    if (tick == 3'(STROBE_TICK)) begin
                        tick   <= '0;
                        strobe <= 1'b0;
                        if (bit_index == 3'd0) begin
                            state    <= S_IDLE;
                            cal_done <= 1'b1;
                            cal_code <= {code[7:1], !comp};
                            code     <= {code[7:1], !comp};
                            cal_err  <= ({code[7:1], !comp} == 8'h00) ||
                                        ({code[7:1], !comp} == 8'hFF);
                        end else begin
                            if (comp)
                                code[bit_index] <= 1'b0;
                            bit_index              <= bit_index - 3'd1;
                            code[bit_index - 3'd1] <= 1'b1;
                        end
                    end
                end

                default: state <= S_SETTLE;
            endcase

            // trim search from the nominal code of the range
            if (search_begin) begin
                state     <= S_TRIM;
                tick      <= '0;
                bit_index <= 3'd4;
                trim      <= 5'b10000;
                code      <= range_a_q ? NOMINAL_LOW : NOMINAL_HIGH;
            end
        end
    end

endmodule
