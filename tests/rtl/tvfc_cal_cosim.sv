// d_cosim wrapper for tvfc_cal

`timescale 1ns/1ps

module tvfc_cal_cosim (
    input  logic [2:0]  inputs,
    output logic [19:0] outputs
);

    // Run the 32 MHz clock inside Icarus
    // Keep it off the d_cosim inputs: an analog clock costs ngspice time points at every edge, and a
    // digital clock source ends in a time reversal in the shim. The first rising edge at 1.7 ns is
    // where a 1 ns pulse edge lands through the adc_bridge, so osc keeps its sampling phase.
    logic clk;

    initial begin
        clk = 1'b0;
        #1.7;
        forever begin
            clk = 1'b1;
            #15.625;
            clk = 1'b0;
            #15.625;
        end
    end

    // Pack the ports as ngspice lists them, first node on the top bit
    tvfc_cal cal (
        .clk       (clk),
        .rst_n     (inputs[2]),
        .pd        (inputs[1]),
        .osc       (inputs[0]),
        .en        (outputs[19]),
        .sel_ref   (outputs[18]),
        .trim      (outputs[17:13]),
        .done      (outputs[12]),
        .ref_count (outputs[11:1]),
        .cal_range (outputs[0])
    );

endmodule
