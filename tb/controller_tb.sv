`timescale 1ns / 1ps

module controller_tb;

    // CLOCK AND DUT
    localparam real PERIOD = 250.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       mode = 1'b0;
    logic       range_a = 1'b0;
    logic       range_b = 1'b0;
    logic [7:0] din = '0;
    logic       update = 1'b0;
    logic       cal_start = 1'b0;
    logic       comp = 1'b0;

    logic       strobe;
    logic [7:0] code;
    logic [4:0] trim;
    logic       mode_q, range_a_q, range_b_q;
    logic       busy, cal_done, cal_err;
    logic [7:0] cal_code;

    always #(PERIOD / 2) clk = ~clk;

    controller dut (.*);

    // ANALOG STAND-IN
    // Testbench model of channel A, not the circuit: the range table at mid-scale trim, every
    // voltage scaled by the trim factor (48 + trim)/64 and by a process scale, plus an offset.
    real vtgt = 0.30;
    real process_scale = 1.0;
    real offset = 0.0;
    logic bias_up = 1'b1;

    function automatic real outa_model(input logic [7:0] c, input logic [4:0] t, input logic low);
        real zero, lsb;
        zero = low ? 0.400 : 0.150;
        lsb  = low ? 0.200 / 255.0 : 0.800 / 255.0;
        return process_scale * (48.0 + t) / 64.0 * (zero + c * lsb) + offset;
    endfunction

    function automatic real outa_now();
        if (!bias_up)
            return 0.0;
        return outa_model(code, trim, range_a_q);
    endfunction

    // The latch output is unknown for 100 ns after the strobe edge, so a controller that
    // samples it early reads x.
    always @(posedge strobe) begin
        comp <= 1'bx;
        #100 comp <= (outa_now() > vtgt);
    end

    // TIMING MONITOR
    realtime last_change = 0;
    realtime strobe_rise = 0;
    int      timing_errors = 0;
    int      strobe_count = 0;

    always @(code or trim) last_change = $realtime;

    always @(posedge strobe) begin
        strobe_rise = $realtime;
        strobe_count++;
        if ($realtime - last_change < 1500.0 - 1.0)
            timing_errors++;
    end

    always @(negedge strobe) begin
        if (rst_n && ($realtime - strobe_rise > PERIOD + 1.0 || $realtime - strobe_rise < PERIOD - 1.0))
            timing_errors++;
    end

    // STATE MONITOR
    // busy must agree with the state after every clock, and the comparator is strobed only
    // inside a search.
    int state_errors = 0;
    int busy_clocks = 0;
    bit searching;

    always @(posedge clk) begin
        #1;
        searching = dut.state == dut.S_TRIM || dut.state == dut.S_CODE;
        if (busy === 1'b1)
            busy_clocks++;
        if (busy !== (searching || dut.state == dut.S_HELD))
            state_errors++;
        if (strobe === 1'b1 && !searching)
            state_errors++;
        if (!searching && dut.state != dut.S_SETTLE && dut.state != dut.S_IDLE &&
            dut.state != dut.S_HELD)
            state_errors++;
    end

    // CASE BOOKKEEPING
    int    failures = 0;
    string case_name;
    string case_reason;
    bit    case_failed;

    task automatic begin_case(input string name);
        case_name   = name;
        case_failed = 1'b0;
        case_reason = "";
        timing_errors = 0;
        state_errors = 0;
    endtask

    task automatic check(input bit ok, input string reason);
        if (!ok && !case_failed) begin
            case_failed = 1'b1;
            case_reason = reason;
        end
    endtask

    task automatic end_case();
        check(timing_errors == 0, $sformatf("%0d strobe timing errors", timing_errors));
        check(state_errors == 0, $sformatf("%0d clocks with busy and the state at odds", state_errors));
        if (case_failed) begin
            failures++;
            $display("FAIL %s: %s", case_name, case_reason);
        end
    endtask

    // REFERENCE SEARCH
    // Plain scans over the stand-in, independent of the successive approximation.
    function automatic logic [4:0] expected_trim(input logic low);
        logic [7:0] nominal;
        logic [4:0] best;
        nominal = low ? 8'd64 : 8'd48;
        best = 5'd0;
        for (int t = 0; t < 32; t++)
            if (outa_model(nominal, t[4:0], low) <= vtgt)
                best = t[4:0];
        return best;
    endfunction

    function automatic logic [7:0] expected_code(input logic [4:0] t, input logic low);
        logic [7:0] best;
        best = 8'd0;
        for (int c = 0; c < 256; c++)
            if (outa_model(c[7:0], t, low) <= vtgt)
                best = c[7:0];
        return best;
    endfunction

    // STIMULUS TASKS
    // busy rises on the fourth clock after the start pin rises: two synchroniser flops, the
    // edge, and the clock in which it is judged against MODE.
    localparam int START_DELAY = 3;            // clocks after pulse_start returns

    task automatic apply_reset();
        @(negedge clk);
        rst_n = 1'b0;
        cal_start = 1'b0;
        update = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
    endtask

    task automatic wait_clocks(input int n);
        repeat (n) @(negedge clk);
    endtask

    task automatic pulse_start();
        @(negedge clk);
        cal_start = 1'b1;
        @(negedge clk);
        cal_start = 1'b0;
    endtask

    task automatic host_update(input logic [7:0] value);
        @(negedge clk);
        din = value;
        update = 1'b1;
        @(negedge clk);
        update = 1'b0;
    endtask

    // holds one cal_start flop at the opposite of the value it would take next until the next
    // falling clock edge, as a flop that resolves the wrong way
    task automatic split_synchroniser(input bit second);
        if (!second && cal_start)
            force dut.cal_start_meta = 1'b0;
        else if (!second)
            force dut.cal_start_meta = 1'b1;
        else if (dut.cal_start_meta)
            force dut.cal_start_sync = 1'b0;
        else
            force dut.cal_start_sync = 1'b1;
        @(negedge clk);
        release dut.cal_start_meta;
        release dut.cal_start_sync;
    endtask

    // waits for busy to fall, at most limit clocks; returns 1 if it fell
    task automatic wait_idle(input int limit, output bit ended);
        ended = 1'b0;
        for (int i = 0; i < limit; i++) begin
            @(negedge clk);
            if (!busy) begin
                ended = 1'b1;
                break;
            end
        end
    endtask

    // a whole search from idle with its result checked against the reference
    task automatic search_case(input string name, input logic low, input real target,
                               input real scale, input real off);
        logic [4:0] trim_ref;
        logic [7:0] code_ref;
        bit         ended;
        real        error;

        begin_case(name);
        range_a = low;
        vtgt = target;
        process_scale = scale;
        offset = off;
        apply_reset();
        wait_clocks(90);
        trim_ref = expected_trim(low);
        code_ref = expected_code(trim_ref, low);
        pulse_start();
        wait_clocks(START_DELAY);
        check(busy, "busy not asserted after cal_start");
        wait_idle(200, ended);
        check(ended, "search did not end");
        check(cal_done, "cal_done not asserted");
        check(trim === trim_ref, $sformatf("trim %0d, expected %0d", trim, trim_ref));
        check(cal_code === code_ref, $sformatf("cal_code %0d, expected %0d", cal_code, code_ref));
        check(code === cal_code, "code differs from cal_code");
        check(cal_err === (code_ref == 8'd0 || code_ref == 8'd255), "cal_err wrong");
        error = outa_now() - vtgt;
        if (code_ref != 8'd0 && code_ref != 8'd255)
            check(error <= 0.0 && error > -(low ? 0.79e-3 : 3.2e-3) * 1.1,
                  $sformatf("final error %0.3f mV", error * 1e3));
        end_case();
    endtask

    // CASES
    bit         ended;
    logic [7:0] code_ref;
    logic [4:0] trim_ref;
    int         strobes_before;
    int         busy_before;

    initial begin
        // normal searches
        search_case("high_nominal", 1'b0, 0.300, 1.00, 0.0);
        search_case("high_rppd_plus9", 1'b0, 0.300, 1.09, 0.0);
        search_case("high_rppd_minus9", 1'b0, 0.300, 0.91, 0.0);
        search_case("high_offset_plus", 1'b0, 0.300, 1.03, 4.0e-3);
        search_case("high_target_600mv", 1'b0, 0.600, 1.00, -2.0e-3);
        search_case("low_nominal", 1'b1, 0.450, 1.00, 0.0);
        search_case("low_rppd_plus9", 1'b1, 0.450, 1.09, 0.0);
        search_case("low_rppd_minus9", 1'b1, 0.450, 0.91, 0.0);
        search_case("low_target_520mv", 1'b1, 0.520, 0.97, 1.0e-3);

        // process spreads that take the trim to two steps inside either end
        search_case("high_trim_near_0", 1'b0, 0.300, 1.26, 0.0);
        search_case("high_trim_near_31", 1'b0, 0.300, 0.824, 0.0);
        search_case("low_trim_near_0", 1'b1, 0.450, 1.26, 0.0);
        search_case("low_trim_near_31", 1'b1, 0.450, 0.824, 0.0);

        // target below code 0 and above code 255
        search_case("target_below_range", 1'b0, 0.100, 1.00, 0.0);
        search_case("target_above_range", 1'b0, 1.100, 1.00, 0.0);
        search_case("low_target_above_range", 1'b1, 0.700, 1.00, 0.0);

        // cal_start in dual mode
        begin_case("dual_mode_refused");
        range_a = 1'b0;
        vtgt = 0.30;
        process_scale = 1.0;
        offset = 0.0;
        mode = 1'b1;
        apply_reset();
        wait_clocks(90);
        host_update(8'h5A);
        strobes_before = strobe_count;
        pulse_start();
        wait_clocks(120);
        check(mode_q === 1'b1, "mode_q does not follow mode");
        check(cal_err === 1'b1, "cal_err not raised");
        check(cal_done === 1'b0, "cal_done asserted");
        check(busy === 1'b0, "busy asserted");
        check(strobe_count == strobes_before, "comparator strobed");
        check(code === 8'h5A, "host code disturbed");
        check(trim === 5'd10, "trim moved");
        mode = 1'b0;
        wait_clocks(2);
        pulse_start();
        wait_clocks(START_DELAY);
        check(cal_err === 1'b0, "cal_err not cleared by the next start");
        wait_idle(200, ended);
        check(ended && cal_done, "search after refusal did not finish");
        end_case();

        // host update during code step 3, with mode and range toggled while busy
        begin_case("update_during_step3");
        range_a = 1'b0;
        vtgt = 0.30;
        process_scale = 1.05;
        offset = 0.0;
        mode = 1'b0;
        apply_reset();
        wait_clocks(90);
        trim_ref = expected_trim(1'b0);
        code_ref = expected_code(trim_ref, 1'b0);
        pulse_start();
        wait_clocks(START_DELAY + 5 * 7 + 2 * 7 + 3);
        check(busy && dut.state == dut.S_CODE && dut.bit_index == 3'd5, "not in code step 3");
        host_update(8'hC3);
        mode = 1'b1;
        range_a = 1'b1;
        range_b = 1'b1;
        wait_clocks(2);
        check(mode_q === 1'b0 && range_a_q === 1'b0 && range_b_q === 1'b0,
              "mode or range not held while busy");
        check(code !== 8'hC3, "update applied during the search");
        mode = 1'b0;
        range_a = 1'b0;
        range_b = 1'b0;
        wait_idle(200, ended);
        check(ended && cal_done, "search did not finish");
        check(cal_code === code_ref, $sformatf("cal_code %0d, expected %0d", cal_code, code_ref));
        wait_clocks(2);
        check(code === 8'hC3, $sformatf("held update not applied last, code %0d", code));
        check(cal_code === code_ref, "cal_code overwritten by the update");
        end_case();

        // bias late: cal_start right after reset, bias good 15 us later
        begin_case("cal_start_at_reset_bias_late");
        range_a = 1'b0;
        vtgt = 0.30;
        process_scale = 0.95;
        offset = 0.0;
        trim_ref = expected_trim(1'b0);
        code_ref = expected_code(trim_ref, 1'b0);
        bias_up = 1'b0;
        strobes_before = strobe_count;
        fork
            #15000 bias_up = 1'b1;
        join_none
        apply_reset();
        cal_start = 1'b1;
        @(negedge clk);
        cal_start = 1'b0;
        wait_clocks(START_DELAY);
        check(busy === 1'b1, "busy not raised at once");
        wait_clocks(70);
        check(strobe_count == strobes_before, "strobed during the bias wait");
        wait_idle(200, ended);
        check(ended && cal_done, "search did not finish");
        check(trim === trim_ref, $sformatf("trim %0d, expected %0d", trim, trim_ref));
        check(cal_code === code_ref, $sformatf("cal_code %0d, expected %0d", cal_code, code_ref));
        end_case();

        // cal_start 5 us after reset
        begin_case("cal_start_5us_after_reset");
        range_a = 1'b1;
        vtgt = 0.45;
        process_scale = 1.02;
        trim_ref = expected_trim(1'b1);
        code_ref = expected_code(trim_ref, 1'b1);
        apply_reset();
        wait_clocks(19);
        pulse_start();
        wait_clocks(START_DELAY);
        check(busy === 1'b1, "busy not raised at once");
        wait_idle(300, ended);
        check(ended && cal_done, "cal_done never came");
        check(cal_code === code_ref, $sformatf("cal_code %0d, expected %0d", cal_code, code_ref));
        end_case();

        // rst_n during a search
        begin_case("reset_aborts_search");
        range_a = 1'b0;
        vtgt = 0.30;
        process_scale = 1.0;
        apply_reset();
        wait_clocks(90);
        pulse_start();
        wait_clocks(START_DELAY + 50);
        check(busy === 1'b1, "not searching");
        #30 rst_n = 1'b0;
        #10;
        check(strobe === 1'b0 && code === 8'd0 && trim === 5'd10 && busy === 1'b0 &&
              cal_done === 1'b0 && cal_err === 1'b0 && cal_code === 8'd0 &&
              mode_q === 1'b0 && range_a_q === 1'b0 && range_b_q === 1'b0,
              "outputs not at reset values during reset");
        wait_clocks(2);
        rst_n = 1'b1;
        wait_clocks(200);
        check(busy === 1'b0 && cal_done === 1'b0, "aborted search resumed");
        trim_ref = expected_trim(1'b0);
        code_ref = expected_code(trim_ref, 1'b0);
        pulse_start();
        wait_clocks(START_DELAY);
        wait_idle(200, ended);
        check(ended && cal_done && cal_code === code_ref, "search after abort wrong");
        end_case();

        // reset released with MODE and CAL_START already high
        begin_case("mode_and_start_at_reset_release");
        range_a = 1'b0;
        vtgt = 0.30;
        process_scale = 1.0;
        offset = 0.0;
        strobes_before = strobe_count;
        @(negedge clk);
        rst_n = 1'b0;
        update = 1'b0;
        mode = 1'b1;
        cal_start = 1'b1;
        repeat (2) @(negedge clk);
        busy_before = busy_clocks;
        rst_n = 1'b1;
        wait_clocks(120);
        check(busy_clocks == busy_before, "busy raised");
        check(strobe_count == strobes_before, "comparator strobed");
        check(cal_err === 1'b1, "cal_err not raised");
        check(cal_done === 1'b0, "cal_done asserted");
        check(mode_q === 1'b1, "mode_q does not follow mode");
        check(code === 8'd0 && trim === 5'd10, "code or trim moved");
        cal_start = 1'b0;
        mode = 1'b0;
        wait_clocks(4);
        trim_ref = expected_trim(1'b0);
        code_ref = expected_code(trim_ref, 1'b0);
        pulse_start();
        wait_clocks(START_DELAY);
        wait_idle(200, ended);
        check(ended && cal_done && !cal_err && cal_code === code_ref, "later search wrong");
        end_case();

        // MODE and CAL_START raised in the same clock from idle
        begin_case("mode_and_start_same_clock");
        apply_reset();
        wait_clocks(90);
        host_update(8'h33);
        strobes_before = strobe_count;
        busy_before = busy_clocks;
        @(negedge clk);
        mode = 1'b1;
        cal_start = 1'b1;
        @(negedge clk);
        cal_start = 1'b0;
        wait_clocks(120);
        check(busy_clocks == busy_before, "busy raised");
        check(strobe_count == strobes_before, "comparator strobed");
        check(cal_err === 1'b1 && cal_done === 1'b0, "start not refused");
        check(mode_q === 1'b1, "mode_q does not follow mode");
        check(code === 8'h33 && trim === 5'd10, "code or trim moved");
        mode = 1'b0;
        end_case();

        // as above, with the MODE synchroniser one clock late, as after a metastable first flop
        begin_case("mode_synchroniser_late");
        apply_reset();
        wait_clocks(90);
        strobes_before = strobe_count;
        busy_before = busy_clocks;
        @(negedge clk);
        mode = 1'b1;
        cal_start = 1'b1;
        force dut.mode_meta = 1'b0;
        @(negedge clk);
        release dut.mode_meta;
        cal_start = 1'b0;
        wait_clocks(120);
        check(busy_clocks == busy_before, "busy raised");
        check(strobe_count == strobes_before, "comparator strobed");
        check(cal_err === 1'b1 && cal_done === 1'b0, "start not refused");
        mode = 1'b0;
        end_case();

        // cal_start rising exactly at a clock edge, high for three clocks
        begin_case("start_at_clock_edge");
        range_a = 1'b1;
        vtgt = 0.45;
        process_scale = 1.04;
        trim_ref = expected_trim(1'b1);
        code_ref = expected_code(trim_ref, 1'b1);
        apply_reset();
        wait_clocks(90);
        strobes_before = strobe_count;
        @(posedge clk);
        cal_start = 1'b1;
        repeat (3) @(posedge clk);
        cal_start = 1'b0;
        wait_clocks(START_DELAY);
        check(busy === 1'b1, "busy not raised");
        wait_idle(200, ended);
        check(ended && cal_done, "search did not finish");
        check(strobe_count - strobes_before == 13, $sformatf("%0d strobes, expected 13",
              strobe_count - strobes_before));
        check(cal_code === code_ref, $sformatf("cal_code %0d, expected %0d", cal_code, code_ref));
        end_case();

        // the two cal_start flops forced apart for one clock, the first flop against the pin or
        // the second against the first, at each clock around a start pulse and with the pin low
        begin_case("start_synchroniser_split");
        range_a = 1'b0;
        vtgt = 0.30;
        process_scale = 0.97;
        trim_ref = expected_trim(1'b0);
        code_ref = expected_code(trim_ref, 1'b0);
        apply_reset();
        wait_clocks(90);
        for (int flop = 0; flop < 2; flop++)
            for (int pulse = 0; pulse < 2; pulse++)
                for (int delay = 0; delay < 5; delay++) begin
                    strobes_before = strobe_count;
                    @(negedge clk);
                    fork
                        begin
                            cal_start = pulse[0];
                            wait_clocks(2);
                            cal_start = 1'b0;
                        end
                        begin
                            wait_clocks(delay);
                            #1 split_synchroniser(flop == 1);
                        end
                    join
                    wait_clocks(START_DELAY + 2);
                    wait_idle(200, ended);
                    check(ended && dut.state == dut.S_IDLE,
                          $sformatf("not idle after flop %0d split, pulse %0d, delay %0d",
                                    flop, pulse, delay));
                    check(strobe_count == strobes_before ||
                          (strobe_count - strobes_before == 13 && cal_done),
                          $sformatf("partial search after flop %0d split, pulse %0d, delay %0d",
                                    flop, pulse, delay));
                end
        strobes_before = strobe_count;
        pulse_start();
        wait_clocks(START_DELAY);
        check(busy === 1'b1, "later start not taken");
        wait_idle(200, ended);
        check(ended && cal_done && strobe_count - strobes_before == 13, "later search did not run");
        check(cal_code === code_ref, $sformatf("cal_code %0d, expected %0d", cal_code, code_ref));
        end_case();

        $display("failures = %0d", failures);
        $finish;
    end

    // WATCHDOG
    initial begin
        #20ms;
        $display("FAIL watchdog: bench did not finish");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
