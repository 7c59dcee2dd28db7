// Calibration testbench for tvfc_cal around the real-number model

`timescale 1ns/1fs

module tvfc_cal_model_tb;

    localparam int  TARGET_COUNT = 512;
    localparam int  STEP_COUNTS = 8;
    localparam int  CASE_CYCLES = 8000;
    localparam real CAL_LIMIT_NS = 100000.0;

    `include "tvfc_model_harness.svh"

    // Count of clock half-cycles over eight reference periods, from the model's arithmetic
    function automatic real exact_count(input int code);
        return 8.0 * analog.period_of(5'(code), 1'b1) / CLOCK_HALF;
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // Codes that the search may hold: a measured count lies within one of the exact count, so any
    // code whose exact count is within two of the nearest code's distance to the target may win
    function automatic bit could_hold(input int code);
        real best;
        best = 1.0e9;
        for (int other = 0; other < 32; other++)
            if (magnitude(exact_count(other) - TARGET_COUNT) < best)
                best = magnitude(exact_count(other) - TARGET_COUNT);
        return magnitude(exact_count(code) - TARGET_COUNT) <= best + 2.0;
    endfunction

    // Watch the outputs and the gated clock
    bit      watching = 1'b0;
    int      unknown_events = 0;
    int      gated_edges = 0;
    realtime t_sel_fall, t_done_rise;

    always @(en or sel_ref or trim or done or ref_count or cal_range or posedge clk)
        if (watching && (^{en, sel_ref, trim, done, ref_count, cal_range}) === 1'bx)
            unknown_events++;

    always @(dut.gclk)
        gated_edges++;

    always @(negedge sel_ref) t_sel_fall  = $realtime;
    always @(posedge done)    t_done_rise = $realtime;

    string corner;
    int    passed;
    int    failed;
    real   base_scale, base_td_top, base_td_bottom, base_tau;

    task automatic check(inout string errors, input bit ok, input string what);
        if (!ok)
            errors = {errors, " ", what};
    endtask

    task automatic restore();
        analog.scale     = base_scale;
        analog.td_top    = base_td_top;
        analog.td_bottom = base_td_bottom;
        analog.tau_lin   = base_tau;
        analog.set_thermistor(10.0e3);
    endtask

    // One calibration from power-down; an interrupt drops pd again partway through
    task automatic run_case(input string name, input real ohms, input bit interrupt, input int want_code);
        string   errors;
        realtime t_release;
        real     count, hertz, steady;
        realtime first;
        bit      range;
        int      edges;

        errors = "";
        analog.set_thermistor(ohms);
        @(posedge clk);
        #7.0;
        pd = 1'b0;
        t_release = $realtime;

        if (interrupt) begin
            #40000.0;
            pd = 1'b1;
            #1.0;
            check(errors, en === 1'b0 && done === 1'b0, "pd_not_async");
            #100.0;
            check(errors, osc === 1'b0 && trim === 5'b10000 && sel_ref === 1'b1, "pd_state");
            #2000.0;
            @(posedge clk);
            #11.0;
            pd = 1'b0;
            t_release = $realtime;
        end

        for (int cycle = 0; cycle < CASE_CYCLES && done !== 1'b1; cycle++)
            @(posedge clk);

        if (done !== 1'b1) begin
            check(errors, 1'b0, "no_done");
        end else begin
            count = exact_count(trim);
            range = (trim == 5'd0 || trim == 5'd31) && magnitude(count - TARGET_COUNT) > STEP_COUNTS;
            if (want_code >= 0)
                check(errors, trim == want_code, $sformatf("code_%0d_not_%0d", trim, want_code));
            else
                check(errors, could_hold(trim), $sformatf("code_%0d_not_nearest", trim));
            check(errors, magnitude(ref_count - count) <= 1.0,
                  $sformatf("ref_count_%0d_not_%.1f", ref_count, count));
            check(errors, cal_range == range, "cal_range");
            check(errors, en === 1'b1 && sel_ref === 1'b0, "outputs");
            if (!range)
                check(errors, t_done_rise - t_release < CAL_LIMIT_NS, "cal_time");
            check(errors, magnitude(t_done_rise - t_sel_fall - dut.T_SETTLE * 2 * CLOCK_HALF) < 1.0, "done_timing");
            edges = gated_edges;

            // The thermistor's frequency at the held code, against the model's arithmetic
            #(12.0 * analog.tau_lin);
            @(posedge osc);
            first = $realtime;
            repeat (8) @(posedge osc);
            hertz = 8.0 / (($realtime - first) * 1.0e-9);
            steady = 1.0e9 / analog.period_of(trim, 1'b0);
            check(errors, magnitude(hertz / steady - 1.0) < 1.0e-3, "thermistor_frequency");
            check(errors, gated_edges == edges, "clock_after_done");
        end

        $display("%-8s %-14s code %2d ref_count %4d (model %7.2f) cal_range %0d cal_time %6.2f us  %s%s",
                 corner, name, trim, ref_count, exact_count(trim), cal_range,
                 (t_done_rise - t_release) / 1000.0, errors == "" ? "pass" : "FAIL:", errors);
        if (errors == "") passed++;
        else failed++;

        pd = 1'b1;
        #1000.0;
    endtask

    // Tie: scale and turn delay set so that codes 13 and 14 count exactly 508 and 516
    // Both counts are then whole half-cycles, which the logic measures exactly, and the lower code must win.
    task automatic set_tie(input int code, input int below);
        real a_low, a_high, alpha, target_low, target_high, delay;
        analog.scale = 1.0;
        analog.tau_lin = 1.0;
        a_low = analog.period_of(5'(code), 1'b1);
        a_high = analog.period_of(5'(code + 1), 1'b1);
        analog.td_top += 1.0;
        analog.td_bottom += 1.0;
        alpha = analog.period_of(5'(code), 1'b1) - a_low;
        analog.td_top -= 1.0;
        analog.td_bottom -= 1.0;
        target_low = (TARGET_COUNT - below) * CLOCK_HALF / 8.0;
        target_high = (TARGET_COUNT + below) * CLOCK_HALF / 8.0;
        analog.scale = (a_high - a_low) / (target_high - target_low);
        delay = (analog.scale * target_low - a_low) / alpha;
        analog.td_top += delay;
        analog.td_bottom += delay;
    endtask

    initial begin
        if (!$value$plusargs("corner=%s", corner))
            corner = "default";
        passed = 0;
        failed = 0;

        #5.0;
        rst_n = 1'b0;
        pd = 1'b1;
        #1.0 watching = 1'b1;
        #200.0 rst_n = 1'b1;
        #500.0;
        base_scale = analog.scale;
        base_td_top = analog.td_top;
        base_td_bottom = analog.td_bottom;
        base_tau = analog.tau_lin;

        // Thermistor at 25 C, open and shorted, and a power-down partway through
        run_case("nominal", 10.0e3, 1'b0, -1);
        run_case("open", 1.0e12, 1'b0, -1);
        run_case("shorted", 0.0, 1'b0, -1);
        run_case("pd_midway", 10.0e3, 1'b1, -1);

        // Out of the trim range at each end: the end code with cal_range
        analog.scale = base_scale * 0.62;
        run_case("too_slow", 10.0e3, 1'b0, 0);
        analog.scale = base_scale * 1.6;
        run_case("too_fast", 10.0e3, 1'b0, 31);
        restore();

        // A tie between the last kept and the last dropped code
        set_tie(13, 4);
        run_case("tie_13_14", 10.0e3, 1'b0, 13);
        restore();

        if (unknown_events == 0) begin
            passed++;
            $display("%-8s %-14s pass", corner, "no_unknowns");
        end else begin
            failed++;
            $display("%-8s %-14s FAIL: %0d unknown output events", corner, "no_unknowns", unknown_events);
        end

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
