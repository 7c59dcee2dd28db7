// Wake-up of the model with the calibration logic

`timescale 1ns/1fs

module tvfc_model_tb;

    localparam real PD_FALL = 1000.0;
    localparam int  CAL_CYCLES = 8000;
    localparam int  PERIODS = 16;

    `include "tvfc_model_harness.svh"

    // Trace the calibration for the datasheet's plot
    int trace;

    initial begin
        string path;
        trace = 0;
        if ($value$plusargs("trace=%s", path)) begin
            trace = $fopen(path, "w");
            $fdisplay(trace, "time_us en sel_ref trim done");
        end
    end

    always @(en or sel_ref or trim or done)
        if (trace != 0)
            $fdisplay(trace, "%.4f %0d %0d %0d %0d", $realtime / 1000.0, en, sel_ref, trim, done);

    // Frequency over whole periods of the running model
    task automatic measure(output real hertz);
        realtime first;
        @(posedge osc);
        @(posedge osc);
        first = $realtime;
        repeat (PERIODS) @(posedge osc);
        hertz = PERIODS / (($realtime - first) * 1.0e-9);
    endtask

    initial begin
        string   path;
        int      file, found;
        real     ohms, hertz, settle;
        string   label;
        realtime t_fall;

        // Reset, then release power-down between clock edges
        #5.0;
        rst_n = 1'b0;
        pd = 1'b1;
        #20.0 rst_n = 1'b1;
        #(PD_FALL - 25.0);
        pd = 1'b0;
        t_fall = $realtime;

        for (int cycle = 0; cycle < CAL_CYCLES && done !== 1'b1; cycle++)
            @(posedge clk);
        if (done !== 1'b1) begin
            $display("Error: no done in %0d clock cycles", CAL_CYCLES);
            $finish;
        end

        $display("code = %0d", trim);
        $display("ref_count = %0d", ref_count);
        $display("cal_range = %0d", cal_range);
        $display("t_cal_us = %.4f", ($realtime - t_fall) / 1000.0);

        // The reference at every code, from the model's own arithmetic
        for (int code = 0; code < 32; code++)
            $display("ref_hz_%0d = %.6e", code, 1.0e9 / analog.period_of(5'(code), 1'b1));

        // Thermistor points after calibration, each settled for twelve time constants
        settle = 12.0 * analog.tau_lin;
        if ($value$plusargs("points=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0) begin
                $display("Error: can't open %s", path);
                $finish;
            end
            while (!$feof(file)) begin
                found = $fscanf(file, "%s %g\n", label, ohms);
                if (found != 2)
                    break;
                analog.set_thermistor(ohms);
                #(settle);
                measure(hertz);
                $display("point_%s = %.6e", label, hertz);
                $display("steady_%s = %.6e", label, 1.0e9 / analog.period_of(trim, 1'b0));
            end
            $fclose(file);
        end
        if (trace != 0)
            $fclose(trace);
        $finish;
    end

endmodule
