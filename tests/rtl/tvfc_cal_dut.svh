// Signals and instance of tvfc_cal, shared by its testbenches

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        pd = 1'b0;
    logic        osc = 1'b0;
    logic        en;
    logic        sel_ref;
    logic [4:0]  trim;
    logic        done;
    logic [10:0] ref_count;
    logic        cal_range;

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
