// d_cosim wrapper for tvfc_cal

`timescale 1ns/1ps

module tvfc_cal_cosim (
    input  logic [3:0]  inputs,
    output logic [19:0] outputs
);

    // Pack the ports as ngspice lists them, first node on the top bit
    tvfc_cal cal (
        .clk       (inputs[3]),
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
