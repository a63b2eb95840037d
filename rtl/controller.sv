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
    output logic [3:0] trim,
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
    localparam logic [3:0] TRIM_RESET   = 4'd4;
    localparam logic [7:0] NOMINAL_HIGH = 8'd48;
    localparam logic [7:0] NOMINAL_LOW  = 8'd64;

    localparam logic [1:0] S_SETTLE = 2'd0;
    localparam logic [1:0] S_IDLE   = 2'd1;
    localparam logic [1:0] S_TRIM   = 2'd2;
    localparam logic [1:0] S_CODE   = 2'd3;

    // REGISTERS
    logic [1:0] state;
    logic [6:0] settle_count;
    logic [2:0] tick;                          // clocks since the last change
    logic [2:0] bit_index;                     // bit under test
    logic       start_pending;                 // start taken during the bias wait
    logic       update_pending;                // host update held while busy
    logic [7:0] din_held;
    logic       cal_start_q;

    // START DECODE
    // A start is the rising edge of cal_start, so a level held high runs one search.
    logic start_edge;
    logic start_taken;
    logic start_refused;

    assign start_edge    = cal_start && !cal_start_q;
    assign start_taken   = start_edge && !busy && !mode_q;
    assign start_refused = start_edge && !busy && mode_q;

    // CONTROL
    // cal_done and cal_err hold until reset or the next start edge outside a search, which
    // clears both. A refused start (dual mode) then sets cal_err alone. A finished code
    // search sets cal_done, and cal_err as well when the result is 0 or 255.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= S_SETTLE;
            settle_count   <= '0;
            tick           <= '0;
            bit_index      <= '0;
            start_pending  <= 1'b0;
            update_pending <= 1'b0;
            din_held       <= '0;
            cal_start_q    <= 1'b0;
            strobe         <= 1'b0;
            code           <= '0;
            trim           <= TRIM_RESET;
            mode_q         <= 1'b0;
            range_a_q      <= 1'b0;
            range_b_q      <= 1'b0;
            busy           <= 1'b0;
            cal_done       <= 1'b0;
            cal_err        <= 1'b0;
            cal_code       <= '0;
        end else begin
            cal_start_q <= cal_start;

            // held configuration
            if (!busy && !start_taken) begin
                mode_q    <= mode;
                range_a_q <= range_a;
                range_b_q <= range_b;
            end

            // host updates
            if (busy || start_taken) begin
                if (update) begin
                    update_pending <= 1'b1;
                    din_held       <= din;
                end
            end else if (update) begin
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
            if (start_taken)
                busy <= 1'b1;

            case (state)
                S_SETTLE: begin
                    if (start_taken)
                        start_pending <= 1'b1;
                    if (settle_count == 7'(SETTLE_CYCLES - 1)) begin
                        if (start_pending || start_taken) begin
                            state         <= S_TRIM;
                            start_pending <= 1'b0;
                            tick          <= '0;
                            bit_index     <= 3'd3;
                            trim          <= 4'b1000;
                            code          <= range_a_q ? NOMINAL_LOW : NOMINAL_HIGH;
                        end else begin
                            state <= S_IDLE;
                        end
                    end else begin
                        settle_count <= settle_count + 7'd1;
                    end
                end

                S_IDLE: begin
                    if (start_taken) begin
                        state     <= S_TRIM;
                        tick      <= '0;
                        bit_index <= 3'd3;
                        trim      <= 4'b1000;
                        code      <= range_a_q ? NOMINAL_LOW : NOMINAL_HIGH;
                    end
                end

                S_TRIM: begin
                    tick   <= tick + 3'd1;
                    strobe <= (tick == 3'(STROBE_TICK - 1));
                    if (tick == 3'(STROBE_TICK)) begin
                        tick   <= '0;
                        strobe <= 1'b0;
                        if (comp)
                            trim[bit_index[1:0]] <= 1'b0;
                        if (bit_index == 3'd0) begin
                            state     <= S_CODE;
                            bit_index <= 3'd7;
                            code      <= 8'b1000_0000;
                        end else begin
                            bit_index                  <= bit_index - 3'd1;
                            trim[bit_index[1:0] - 2'd1] <= 1'b1;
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
                            busy     <= 1'b0;
                            cal_done <= 1'b1;
                            cal_code <= {code[7:1], !comp};
                            code     <= {code[7:1], !comp};
                            cal_err  <= ({code[7:1], !comp} == 8'h00) ||
                                        ({code[7:1], !comp} == 8'hFF);
                        end else begin
                            if (comp)
                                code[bit_index] <= 1'b0;
                            bit_index                <= bit_index - 3'd1;
                            code[bit_index - 3'd1] <= 1'b1;
                        end
                    end
                end

                default: state <= S_SETTLE;
            endcase
        end
    end

endmodule
