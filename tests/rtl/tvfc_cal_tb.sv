// Calibration testbench for tvfc_cal

`timescale 1ns/1fs

module tvfc_cal_tb;

    localparam real CLOCK_HALF = 15.625;
    localparam int  T_SETTLE = 128;
    localparam int  TARGET_COUNT = 512;
    localparam int  STEP_COUNTS = 8;
    localparam int  FULL_SCALE = 2047;
    localparam int  CASE_CYCLES = 20000;

    `include "tvfc_cal_dut.svh"

    always #(CLOCK_HALF) clk = ~clk;

    // Oscillator model
    // Eight periods last exactly the expected count of clock half-cycles, and
    // the 3.1 ns start offset keeps every osc edge off the clock edges.
    real centre;
    bit  osc_stuck;

    function automatic int count_at(int code);
        return $rtoi(TARGET_COUNT / (1.0 + 0.016 * (centre - code)) + 0.5);
    endfunction

    initial begin
        longint period_fs;
        longint high_fs;

        forever begin
            osc = 1'b0;
            wait (en === 1'b1);
            #3.1;
            while (en === 1'b1) begin
                if (osc_stuck) begin
                    wait (en !== 1'b1 || !osc_stuck);
                end else begin
                    period_fs = longint'(count_at(trim)) * 1953125;
                    high_fs   = period_fs / 2;
                    osc = 1'b1;
                    #(high_fs * 1.0e-6);
                    osc = 1'b0;
                    #((period_fs - high_fs) * 1.0e-6);
                end
            end
        end
    end

    // Watch the outputs
    bit     watching;
    int     unknown_events;
    int     trials;
    int     gated_edges;
    realtime t_en_rise, t_sel_fall, t_done_rise;

    always @(en or sel_ref or trim or done or ref_count or cal_range or posedge clk)
        if (watching && (^{en, sel_ref, trim, done, ref_count, cal_range}) === 1'bx)
            unknown_events++;

    always @(dut.state)
        if (dut.state == 3'd2)
            trials++;

    always @(dut.gclk)
        gated_edges++;

    always @(posedge en)      t_en_rise   = $realtime;
    always @(negedge sel_ref) t_sel_fall  = $realtime;
    always @(posedge done)    t_done_rise = $realtime;

    // Hold the outputs seen at done for the report
    logic [4:0]  trim_held;
    logic [10:0] ref_held;
    logic        range_held;

    always @(posedge done) begin
        trim_held  = trim;
        ref_held   = ref_count;
        range_held = cal_range;
    end

    // Reference answer
    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic int expected_code();
        int best;

        if (osc_stuck)
            return 0;
        best = 0;
        for (int code = 1; code < 32; code++) begin
            if (magnitude(count_at(code) - TARGET_COUNT) < magnitude(count_at(best) - TARGET_COUNT))
                best = code;
        end
        return best;
    endfunction

    int passed;
    int failed;

    task automatic check(inout string errors, input bit ok, input string what);
        if (!ok)
            errors = {errors, " ", what};
    endtask

    // Run one calibration from power-down
    task automatic run_case(input string name, input real case_centre, input bit stuck,
                            input bit interrupt);
        string   errors;
        realtime t_release;
        int      code;
        int      count;
        int      edges;
        int      expected_trials;
        bit      range;

        errors    = "";
        centre    = case_centre;
        osc_stuck = stuck;
        code      = expected_code();
        count     = stuck ? FULL_SCALE : count_at(code);
        range     = (code == 0 || code == 31) && magnitude(count - TARGET_COUNT) > STEP_COUNTS;
        expected_trials = (stuck || count_at(1) > TARGET_COUNT) ? 6 : 5;

        // Release power-down between clock edges
        @(posedge clk);
        #7.0;
        trials    = 0;
        pd        = 1'b0;
        t_release = $realtime;

        // Interrupt the search, check power-down, then start again
        if (interrupt) begin
            #40000.0;
            pd = 1'b1;
            #1.0;
            check(errors, en === 1'b0 && done === 1'b0, "pd_not_async");
            #100.0;
            check(errors, trim === 5'b10000 && sel_ref === 1'b1, "pd_state");
            edges = gated_edges;
            #5000.0;
            check(errors, gated_edges == edges, "clock_in_pd");
            @(posedge clk);
            #11.0;
            trials    = 0;
            pd        = 1'b0;
            t_release = $realtime;
        end

        // Wait for done
        for (int cycle = 0; cycle < CASE_CYCLES && done !== 1'b1; cycle++)
            @(posedge clk);

        if (done !== 1'b1) begin
            check(errors, 1'b0, "no_done");
        end else begin
            check(errors, trim == code, $sformatf("code_%0d_not_%0d", trim, code));
            check(errors, ref_count == count, $sformatf("ref_count_%0d_not_%0d", ref_count, count));
            check(errors, cal_range == range, "cal_range");
            check(errors, trials == expected_trials, $sformatf("trials_%0d", trials));
            check(errors, en === 1'b1 && sel_ref === 1'b0, "outputs");
            check(errors, t_en_rise - t_release < 3 * 2 * CLOCK_HALF, "en_late");
            check(errors, magnitude(t_done_rise - t_sel_fall - T_SETTLE * 2 * CLOCK_HALF) < 1.0,
                  "done_timing");
            if (!stuck)
                check(errors, t_done_rise - t_release < 100000.0, "cal_time");

            // Clock must stop once done
            edges = gated_edges;
            #2000.0;
            check(errors, gated_edges == edges, "clock_after_done");
            check(errors, trim == code && done === 1'b1, "hold");
        end

        // Power-down clears en and done at once
        pd = 1'b1;
        #1.0;
        check(errors, en === 1'b0 && done === 1'b0, "pd_after_done");
        #1000.0;

        if (errors == "") passed++;
        else failed++;
        $display("%-16s code %2d ref_count %4d cal_range %0d trials %0d cal_time %6.2f us  %s%s",
                 name, trim_held, ref_held, range_held, trials,
                 (t_done_rise - t_release) / 1000.0,
                 errors == "" ? "pass" : "FAIL:", errors);
    endtask

    initial begin
        passed = 0;
        failed = 0;
        unknown_events = 0;

        // Reset, then power down
        #1.0 rst_n = 1'b0;
        #1.0 watching = 1'b1;
        pd = 1'b1;
        #200.0 rst_n = 1'b1;
        #500.0;

        run_case("all_dropped",   -2.0,   1'b0, 1'b0);
        run_case("all_kept",      33.0,   1'b0, 1'b0);
        run_case("tie_9_10",       9.4921, 1'b0, 1'b0);
        run_case("mid_14",        14.3,   1'b0, 1'b0);
        run_case("pd_restart_21", 20.7,   1'b0, 1'b1);
        run_case("zero_trial_1",   0.6,   1'b0, 1'b0);
        run_case("low_in_range",  -0.7,   1'b0, 1'b0);
        run_case("no_osc",        14.0,   1'b1, 1'b0);

        // Reset in the middle of a search
        pd = 1'b0;
        centre = 14.3;
        osc_stuck = 1'b0;
        #30000.0 rst_n = 1'b0;
        #1.0;
        if (en === 1'b0 && done === 1'b0 && ref_count === 11'd0 && trim === 5'b10000) begin
            passed++;
            $display("%-16s pass", "reset_midway");
        end else begin
            failed++;
            $display("%-16s FAIL", "reset_midway");
        end
        #100.0 rst_n = 1'b1;
        pd = 1'b1;
        #1000.0;

        if (unknown_events == 0) begin
            passed++;
            $display("%-16s pass", "no_unknowns");
        end else begin
            failed++;
            $display("%-16s FAIL: %0d unknown output events", "no_unknowns", unknown_events);
        end

        // Report misses as a count, so a sign-off run reads them as a figure
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
