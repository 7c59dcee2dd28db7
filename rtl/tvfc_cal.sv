// Wake-up calibration of the C1 trim

`timescale 1ns/1ps

module tvfc_cal #(
    parameter int T_START = 320,
    parameter int T_SETTLE = 128,
    // Cover a full-scale count plus the wait for the first osc edge
    parameter int T_WATCHDOG = 1152,
    parameter int TARGET_COUNT = 512,
    parameter int STEP_COUNTS = 8
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,
    input  logic        osc,
    output logic        en,
    output logic        sel_ref,
    output logic [4:0]  trim,
    output logic        done,
    output logic [10:0] ref_count,
    output logic        cal_range
);

    localparam int LONGEST_WAIT = (T_WATCHDOG > T_START) ?
                                  ((T_WATCHDOG > T_SETTLE) ? T_WATCHDOG : T_SETTLE) :
                                  ((T_START > T_SETTLE) ? T_START : T_SETTLE);
    localparam int TIMER_WIDTH = $clog2(LONGEST_WAIT + 1);
    localparam logic [11:0] FULL_SCALE = 12'd2047;
    localparam logic [10:0] TARGET = 11'(TARGET_COUNT);
    localparam logic [11:0] STEP = 12'(STEP_COUNTS);

    typedef enum logic [2:0] {START, SETTLE, ARM, COUNT, HOLD, FINISHED} state_t;

    state_t                 state;
    logic [TIMER_WIDTH-1:0] timer;
    logic [2:0]             bit_index;
    logic                   zero_trial;
    logic [4:0]             code;
    logic [4:0]             trial_code;
    logic [3:0]             periods;
    logic [11:0]            half_cycles;
    logic [10:0]            kept_count;
    logic [10:0]            dropped_count;
    logic                   any_kept;
    logic                   any_dropped;

    logic gclk;
    logic arst_n;
    logic run_meta;
    logic run;

    // Gate the clock
    // The gate closes on done, so the logic draws only leakage once the code is
    // held. done is cleared by pd, which opens the gate again.
    assign arst_n = rst_n & ~pd;

    sg13g2_lgcp_1 clock_gate (
        .GCLK (gclk),
        .CLK  (clk),
        .GATE (~pd & ~done)
    );

    // Synchronise the reset release
    // pd falls at any phase of clk, so the first gated edge can be a runt.
    // The search stays in reset until two clean edges have passed.
    always_ff @(posedge gclk or negedge arst_n) begin
        if (!arst_n) begin
            run_meta <= 1'b0;
            run      <= 1'b0;
        end else begin
            run_meta <= 1'b1;
            run      <= run_meta;
        end
    end

    // Sample osc on both clock edges
    logic osc_pos_meta, osc_pos_sync, osc_pos_last;
    logic osc_neg_meta, osc_neg_sync, osc_neg_retimed;

    always_ff @(posedge gclk or negedge arst_n) begin
        if (!arst_n) begin
            osc_pos_meta    <= 1'b0;
            osc_pos_sync    <= 1'b0;
            osc_pos_last    <= 1'b0;
            osc_neg_retimed <= 1'b0;
        end else begin
            osc_pos_meta    <= osc;
            osc_pos_sync    <= osc_pos_meta;
            osc_pos_last    <= osc_pos_sync;
            osc_neg_retimed <= osc_neg_sync;
        end
    end

    always_ff @(negedge gclk or negedge arst_n) begin
        if (!arst_n) begin
            osc_neg_meta <= 1'b0;
            osc_neg_sync <= 1'b0;
        end else begin
            osc_neg_meta <= osc;
            osc_neg_sync <= osc_neg_meta;
        end
    end

    // Find rising osc edges at half-cycle resolution
    // In time order the samples are osc_pos_last, osc_neg_retimed, osc_pos_sync,
    // so an edge falls in the early or the late half of the current cycle.
    logic edge_early, edge_late, osc_rise;

    assign edge_early = !osc_pos_last && osc_neg_retimed;
    assign edge_late  = !osc_neg_retimed && osc_pos_sync;
    assign osc_rise   = edge_early || edge_late;

    // Close the count
    // half_cycles runs from the starting osc edge to the current clock cycle.
    logic [11:0] window;
    logic [10:0] result;

    assign window = half_cycles + 12'd2 - {11'd0, edge_early};
    assign result = (window > FULL_SCALE) ? FULL_SCALE[10:0] : window[10:0];

    // Pick the code nearer the target
    function automatic logic [11:0] distance(input logic [10:0] count);
        return (count > TARGET) ? {1'b0, count - TARGET} : {1'b0, TARGET - count};
    endfunction

    logic       take_upper;
    logic [4:0] held_code;
    logic [10:0] held_count;

    assign take_upper = any_dropped && (distance(dropped_count) < distance(kept_count));
    assign held_code  = take_upper ? code + 5'd1 : code;
    assign held_count = take_upper ? dropped_count : kept_count;

    assign trial_code = zero_trial ? 5'd0 : (code | (5'b00001 << bit_index));

    // End a trial on the eighth period, a full count or the watchdog
    // A trial that sees no osc edge at all reads as full scale.
    logic        trial_done;
    logic [10:0] trial_count;

    always_comb begin
        trial_done  = 1'b0;
        trial_count = FULL_SCALE[10:0];
        if (state == COUNT && osc_rise && periods == 4'd7) begin
            trial_done  = 1'b1;
            trial_count = result;
        end else if (state == COUNT && window >= FULL_SCALE) begin
            trial_done = 1'b1;
        end else if ((state == ARM || state == COUNT) && timer == TIMER_WIDTH'(T_WATCHDOG - 1)) begin
            trial_done = 1'b1;
        end
    end

    // Run the search
    always_ff @(posedge gclk or negedge run) begin
        if (!run) begin
            state         <= START;
            timer         <= '0;
            periods       <= 4'd0;
            half_cycles   <= 12'd0;
            en            <= 1'b0;
            sel_ref       <= 1'b1;
            trim          <= 5'b10000;
            done          <= 1'b0;
        end else begin
            en <= 1'b1;

            case (state)
                START: begin
                    timer <= timer + 1'b1;
                    if (timer == TIMER_WIDTH'(T_START - 1)) begin
                        timer <= '0;
                        state <= SETTLE;
                    end
                end

                SETTLE: begin
                    trim  <= trial_code;
                    timer <= timer + 1'b1;
                    if (timer == TIMER_WIDTH'(T_SETTLE - 1)) begin
                        timer <= '0;
                        state <= ARM;
                    end
                end

                ARM, COUNT: begin
                    timer <= timer + 1'b1;

                    // Wait for an osc edge, then count
                    if (state == ARM) begin
                        if (osc_rise) begin
                            state       <= COUNT;
                            periods     <= 4'd0;
                            half_cycles <= {11'd0, edge_early};
                        end
                    end else begin
                        half_cycles <= half_cycles + 12'd2;
                        if (osc_rise)
                            periods <= periods + 4'd1;
                    end

                    // Go on to the next trial, or hold after the last
                    if (trial_done) begin
                        timer <= '0;
                        state <= SETTLE;
                        if (zero_trial || (bit_index == 3'd0 && (any_kept || trial_count <= TARGET)))
                            state <= HOLD;
                    end
                end

                // Hold the nearer code on the thermistor
                HOLD: begin
                    if (timer == '0) begin
                        trim    <= held_code;
                        sel_ref <= 1'b0;
                    end
                    timer <= timer + 1'b1;
                    if (timer == TIMER_WIDTH'(T_SETTLE)) begin
                        timer <= '0;
                        done  <= 1'b1;
                        state <= FINISHED;
                    end
                end

                default: ;
            endcase
        end
    end

    // Keep or drop the bit at the end of each trial
    // These registers change only on the edge that ends a trial, so their clock
    // passes a gate of its own and runs for that edge alone.
    logic tclk;

    sg13g2_lgcp_1 trial_gate (
        .GCLK (tclk),
        .CLK  (clk),
        .GATE (~pd & ~done & trial_done)
    );

    always_ff @(posedge tclk or negedge run) begin
        if (!run) begin
            bit_index     <= 3'd4;
            zero_trial    <= 1'b0;
            code          <= 5'd0;
            kept_count    <= 11'd0;
            dropped_count <= 11'd0;
            any_kept      <= 1'b0;
            any_dropped   <= 1'b0;
        end else if (zero_trial) begin
            kept_count <= trial_count;
        end else begin
            if (trial_count <= TARGET) begin
                code       <= trial_code;
                kept_count <= trial_count;
                any_kept   <= 1'b1;
            end else begin
                dropped_count <= trial_count;
                any_dropped   <= 1'b1;
            end

            // Count code 0 only when every bit was dropped
            if (bit_index == 3'd0) begin
                if (!any_kept && trial_count > TARGET)
                    zero_trial <= 1'b1;
            end else begin
                bit_index <= bit_index - 3'd1;
            end
        end
    end

    // Hold the result until power-down
    // The logic's supply is switched off in power-down, so ref_count and cal_range
    // start from reset at every wake-up and read zero until the code is held.
    logic hclk;

    sg13g2_lgcp_1 hold_gate (
        .GCLK (hclk),
        .CLK  (clk),
        .GATE (~pd & (state == HOLD) & (timer == '0))
    );

    always_ff @(posedge hclk or negedge arst_n) begin
        if (!arst_n) begin
            ref_count <= 11'd0;
            cal_range <= 1'b0;
        end else begin
            ref_count <= held_count;
            cal_range <= (held_code == 5'd0 || held_code == 5'd31) && distance(held_count) > STEP;
        end
    end

endmodule
