// Signals, tvfc_cal and the model, and the bench clock, shared by the model's testbenches

    localparam real CLOCK_HALF = 15.625;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        pd = 1'b0;
    logic        osc;
    logic        en, sel_ref, done, cal_range;
    logic [4:0]  trim;
    logic [10:0] ref_count;

    tvfc_cal dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .pd        (pd),
        .osc       (osc),
        .en        (en),
        .sel_ref   (sel_ref),
        .trim      (trim),
        .done      (done),
        .ref_count (ref_count),
        .cal_range (cal_range)
    );

    tvfc_analog analog (
        .en      (en),
        .sel_ref (sel_ref),
        .trim    (trim),
        .osc     (osc)
    );

    // Bench clock, first edge off the osc edges
    initial begin
        #1.7;
        forever #(CLOCK_HALF) clk = ~clk;
    end
