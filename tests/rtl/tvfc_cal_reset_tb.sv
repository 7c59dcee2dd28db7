// Reset test for tvfc_cal

`timescale 1ns/1ps

module tvfc_cal_reset_tb;

    `include "tvfc_cal_dut.svh"

    int unknown_outputs;

    task automatic count_unknown(input string name, input logic [10:0] value);
        if ((^value) === 1'bx) begin
            unknown_outputs++;
            $display("unknown %s = %b", name, value);
        end
    endtask

    task automatic check_outputs(input string phase);
        $display("checking outputs %s", phase);
        count_unknown("en", {10'd0, en});
        count_unknown("sel_ref", {10'd0, sel_ref});
        count_unknown("trim", {6'd0, trim});
        count_unknown("done", {10'd0, done});
        count_unknown("ref_count", ref_count);
        count_unknown("cal_range", {10'd0, cal_range});
    endtask

    // Assert reset with the clock stopped
    initial begin
        unknown_outputs = 0;

        #1.0 rst_n = 1'b0;
        #1.0 check_outputs("in reset");

        pd = 1'b1;
        #1.0 check_outputs("in reset and power-down");

        rst_n = 1'b1;
        #1.0 check_outputs("in power-down");

        $display("unknown_outputs = %0d", unknown_outputs);
        if (unknown_outputs != 0)
            $fatal(1, "outputs unknown after reset");
        $finish;
    end

endmodule
