// Real-number model of the analog part

`timescale 1ns/1fs

module tvfc_analog (
    input  logic       en,
    input  logic       sel_ref,
    input  logic [4:0] trim,
    output logic       osc
);

    // Board network, 0.1% parts
    real rf   = 43.2e3;
    real rcal = 10.78e3;
    real rref = 10.0e3;
    real rt   = 10.0e3;

    // Parameters from the block simulations at the corner
    real vin;                   // Vin at the pin, under the divider's load
    real ron_th, ron_ref;       // switch on-resistance
    real vos_lin, gain_lin;     // amplifier offset and open-loop gain
    real tau_lin;               // amplifier settling time constant, ns
    real rs;                    // converter resistor
    real k_conv, vos_conv;      // converter: vs = k_conv Vout - vos_conv
    real ratio_c, slope_c;      // mirror charge ratio and its change per A of Iref
    real ratio_d, slope_d;      // mirror discharge ratio and its change per A of Iref
    real iref_mid;              // Iref at which the ratios are taken
    real c_base;                // C1 at code 0, with the off switches, mirror and wiring
    real c_bit [5];             // added by each bit, with its switch
    real c_pair [5][5];         // added when bits j < k are both on, from the array's shared wiring
    real c_cmp;                 // comparator inputs on the ramp
    real rz1, rz2_q;            // series resistance of C1: rz1 + rz2_q / C1^2
    real kh, kl;                // thresholds over Vin
    real os_top, os_bottom;     // trip offsets at the top and bottom turns
    real td_top, td_bottom;     // comparator, latch and steering delay, ns
    real scale;                 // frequency scale from the transient at the reference

    function automatic real get(input string name, input real fallback);
        real value;
        if ($value$plusargs({name, "=%g"}, value))
            return value;
        return fallback;
    endfunction

    // Take the parameters from the command line
    initial begin
        vin       = get("vin", 0.65);
        ron_th    = get("ron_th", 0.0);
        ron_ref   = get("ron_ref", 0.0);
        vos_lin   = get("vos_lin", 0.0);
        gain_lin  = get("gain_lin", 1.0e9);
        tau_lin   = get("tau_lin", 400.0);
        rs        = get("rs", 50.0e3);
        k_conv    = get("k_conv", 1.0);
        vos_conv  = get("vos_conv", 0.0);
        ratio_c   = get("ratio_c", 0.125);
        slope_c   = get("slope_c", 0.0);
        ratio_d   = get("ratio_d", 0.125);
        slope_d   = get("slope_d", 0.0);
        iref_mid  = get("iref_mid", 40.0e-6);
        c_base    = get("c_base", 9.7e-12);
        for (int k = 0; k < 5; k++)
            c_bit[k] = get($sformatf("c_bit%0d", k), 0.21e-12 * (1 << k));
        for (int j = 0; j < 5; j++)
            for (int k = 0; k < 5; k++)
                c_pair[j][k] = j < k ? get($sformatf("c_pair%0d%0d", j, k), 0.0) : 0.0;
        c_cmp     = get("c_cmp", 0.0);
        rz1       = get("rz1", 0.0);
        rz2_q     = get("rz2_q", 0.0);
        kh        = get("kh", 0.975);
        kl        = get("kl", 0.675);
        os_top    = get("os_top", 0.0);
        os_bottom = get("os_bottom", 0.0);
        td_top    = get("td_top", 0.0);
        td_bottom = get("td_bottom", 0.0);
        scale     = get("scale", 1.0);
        rt        = get("rt", 10.0e3);
    end

    // Vout = Vin (1 + Rf / (Rx + Rcal)), with the amplifier's offset and finite gain
    function automatic real gain_of(input real rx);
        return 1.0 + rf / (rx + rcal);
    endfunction

    function automatic real vout_of(input bit reference);
        real g;
        g = gain_of(reference ? rref + ron_ref : rt + ron_th);
        return (vin + vos_lin) * g / (1.0 + g / gain_lin);
    endfunction

    // Ix = Vout / (K Rs), with the converter's offset and the mirror's ratios
    function automatic real iref_of(input real vout);
        return (k_conv * vout - vos_conv) / rs;
    endfunction

    function automatic real charge_of(input real vout);
        real iref;
        iref = iref_of(vout);
        return iref * (ratio_c + slope_c * (iref - iref_mid));
    endfunction

    function automatic real discharge_of(input real vout);
        real iref;
        iref = iref_of(vout);
        return iref * (ratio_d + slope_d * (iref - iref_mid));
    endfunction

    // C1(code) = Cb + code Cu, each bit with its switch's parasitics, and a term for each pair of bits on
    function automatic real c1_of(input logic [4:0] code);
        real c;
        c = c_base + c_cmp;
        for (int k = 0; k < 5; k++)
            if (code[k]) begin
                c += c_bit[k];
                for (int j = 0; j < k; j++)
                    if (code[j])
                        c += c_pair[j][k];
            end
        return c;
    endfunction

    // Loop delay less Rz C1 at each turn, in ns
    function automatic real advance_of(input real c1);
        return (rz1 * c1 + rz2_q / c1) * 1.0e9;
    endfunction

    // Steady period in ns: both ramps across the window, and the overshoot and return at each turn
    function automatic real period_of(input logic [4:0] code, input bit reference);
        real c1, vout, ic, id, window, late_top, late_bottom;
        c1          = c1_of(code);
        vout        = vout_of(reference);
        ic          = charge_of(vout);
        id          = discharge_of(vout);
        window      = (kh - kl) * vin + os_top + os_bottom;
        late_top    = td_top - advance_of(c1);
        late_bottom = td_bottom - advance_of(c1);
        return (c1 * window * (1.0 / ic + 1.0 / id) * 1.0e9
                + late_top * (1.0 + ic / id) + late_bottom * (1.0 + id / ic)) / scale;
    endfunction

    // Amplifier output, settling to its target at each update
    real vout_now;
    real vout_target;
    realtime updated;

    task automatic settle_vout();
        real elapsed;
        elapsed = $realtime - updated;
        vout_now = vout_target + (vout_now - vout_target) * $exp(-elapsed / tau_lin);
        updated = $realtime;
    endtask

    always @(sel_ref or en) begin
        settle_vout();
        vout_target = en ? vout_of(sel_ref) : 0.0;
        if (!en)
            vout_now = 0.0;
    end

    // A bench sets the thermistor through this task, so that the amplifier starts from where it was
    task automatic set_thermistor(input real ohms);
        settle_vout();
        rt = ohms;
        vout_target = en ? vout_of(sel_ref) : 0.0;
    endtask

    // Ramp on C1 between the thresholds
    // Each half period runs at the current of its start. C1's charge voltage overshoots each trip
    // by its slope times the turn's delay less Rz C1, which the comparator sees ahead of the charge.
    localparam real STEP_LIMIT = 10000.0;
    real    vc;
    bit     charging;
    int     generation;

    function automatic bit unsettled();
        return vout_target != 0.0 && (vout_now - vout_target > 1.0e-5 * vout_target
                                      || vout_target - vout_now > 1.0e-5 * vout_target);
    endfunction

    initial begin
        osc = 1'b0;
        vc = 0.0;
        vout_now = 0.0;
        vout_target = 0.0;
        updated = 0.0;
        generation = 0;
    end

    always @(posedge en) begin
        int mine;
        real c1, current, slope, apex, wait_ns, step_ns;

        generation++;
        mine = generation;
        vc = 0.0;
        charging = 1'b1;
        osc = 1'b1;
        while (en && mine == generation) begin
            settle_vout();
            c1 = c1_of(trim);
            if (charging) begin
                current = charge_of(vout_now);
                slope = current / c1;
                apex = kh * vin + os_top + slope * (td_top - advance_of(c1)) * 1.0e-9;
            end else begin
                current = discharge_of(vout_now);
                slope = current / c1;
                apex = kl * vin - os_bottom - slope * (td_bottom - advance_of(c1)) * 1.0e-9;
            end
            wait_ns = (slope > 0.0) ? (charging ? apex - vc : vc - apex) / slope * 1.0e9 / scale : STEP_LIMIT;

            // While Vout settles, step the ramp at most a quarter time constant before the next turn
            if (wait_ns > STEP_LIMIT || (unsettled() && wait_ns > tau_lin / 4.0)) begin
                step_ns = unsettled() ? tau_lin / 4.0 : STEP_LIMIT;
                #(step_ns);
                if (!en || mine != generation)
                    break;
                vc += (charging ? 1.0 : -1.0) * slope * step_ns * 1.0e-9 * scale;
                continue;
            end
            #(wait_ns > 0.001 ? wait_ns : 0.001);
            if (!en || mine != generation)
                break;
            vc = apex;
            charging = !charging;
            osc = charging;
        end
        if (mine == generation)
            osc = 1'b0;
    end

    always @(negedge en) begin
        osc = 1'b0;
        vc = 0.0;
    end

endmodule
