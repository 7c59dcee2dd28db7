"""Device list of tvfc_mirror."""
import sys
from sch import mos, sizes, write

P = sizes(dict(src_n=12, ref_w=32, ref_l=2, cas_w=16, cas_l=1, sink_w=30, sink_l=2, ncas_w=15, ncas_l=1,
         bt_w=4, bt_l=4, bd_w=10, bd_l=1, pu_w=2, pu_l=2, bin_w=20, bin_l=0.5, bld_w=2, bld_l=2, cc_side=12, rz_l=14,
         sw_w=2, sw_l=0.45, cd_side=0, lp_w=40, ln_w=4, lim_l=0.5, dp_w=4, dn_w=2,
         tail_n=6, sink_n=16, bsk_w=2, bsk_l=1), sys.argv[2:])



# vm stays a port of the core, but the dummy node now follows the ramp and leaves vm unused
ports = [("in", "gate_p"), ("in", "gate_pc"), ("in", "s1"), ("in", "s2"), ("io", "ramp"), ("in", "vm"),
         ("in", "ibias"), ("in", "en_h"), ("io", "vdd"), ("io", "vss")]
sw_w, sw_l = P["sw_w"], P["sw_l"]
dev = [
    mos("pmos", "M1", 2, 0.45, 1, "en_b", "en_h", "vdd", "vdd", "enable inverter"),
    mos("nmos", "M2", 1, 0.45, 1, "en_b", "en_h", "vss", "vss"),
    # steering drivers, current-starved so that both gates slew alike
    mos("pmos", "M3", P["dp_w"], 0.45, 1, "pc_mid", "s2", "vdd", "vdd", "charge gate, current-starved: slow edges of equal slope keep the switches' feedthrough small"),
    mos("pmos", "M4", P["lp_w"], P["lim_l"], 1, "g_chg", "vbp", "pc_mid", "vdd"),
    mos("nmos", "M5", P["ln_w"], P["lim_l"], 1, "g_chg", "ibias", "nc_mid", "vss"),
    mos("nmos", "M6", P["dn_w"], 0.45, 1, "nc_mid", "s2", "vss", "vss"),
    mos("pmos", "M7", P["dp_w"], 0.45, 1, "pd_mid", "s1", "vdd", "vdd", "discharge gate, the same"),
    mos("pmos", "M8", P["lp_w"], P["lim_l"], 1, "g_dis", "vbp", "pd_mid", "vdd"),
    mos("nmos", "M9", P["ln_w"], P["lim_l"], 1, "g_dis", "ibias", "nd_mid", "vss"),
    mos("nmos", "M10", P["dn_w"], 0.45, 1, "nd_mid", "s1", "vss", "vss"),
    # charge source and the copy that feeds the NMOS mirror
    mos("pmos", "M11", P["ref_w"], P["ref_l"], 1, "chg_mid", "gate_p", "vdd", "vdd", "charge source, one reference unit"),
    mos("pmos", "M12", P["cas_w"], P["cas_l"], 1, "chg", "gate_pc", "chg_mid", "vdd", "charge cascode, one unit"),
    mos("pmos", "M13", P["ref_w"], P["ref_l"], 1, "feed_mid", "gate_p", "vdd", "vdd", "feed source, one reference unit"),
    mos("pmos", "M14", P["cas_w"], P["cas_l"], 1, "ndiode", "gate_pc", "feed_mid", "vdd", "feed cascode, one unit"),
    # NMOS high-swing cascode mirror
    mos("nmos", "M15", P["ncas_w"], P["ncas_l"], 1, "ndiode", "ibias", "dio_mid", "vss", "diode-side cascode"),
    mos("nmos", "M16", P["sink_w"], P["sink_l"], 1, "dio_mid", "ndiode", "vss", "vss", "NMOS diode, low overdrive for the 0.38 V floor"),
    mos("nmos", "M17", P["ncas_w"], P["ncas_l"], 1, "dis", "ibias", "dis_mid", "vss", "sink cascode"),
    mos("nmos", "M18", P["sink_w"], P["sink_l"], 1, "dis_mid", "ndiode", "vss", "vss", "sink, 1:1 copy of the diode"),
    # steering switches
    mos("nmos", "M19", sw_w, sw_l, 1, "chg", "g_chg", "ramp", "vss", "steering switch, small for low charge injection"),
    mos("nmos", "M20", sw_w, sw_l, 1, "chg", "g_dis", "dummy", "vss"),
    mos("nmos", "M21", sw_w, sw_l, 1, "ramp", "g_dis", "dis", "vss"),
    mos("nmos", "M22", sw_w, sw_l, 1, "dummy", "g_chg", "dis", "vss"),
    # cascode bias from ibias, and its copy for the buffer tail
    mos("nmos", "M23", P["bd_w"], P["bd_l"], 1, "ibias", "ibias", "bias_mid", "vss", "cascode bias diode, density of the sink cascode"),
    mos("nmos", "M24", P["bt_w"], P["bt_l"], 1, "bias_mid", "ibias", "vss", "vss", "triode, leaves about 0.2 V across the sinks"),
    mos("nmos", "M25", P["bd_w"], P["bd_l"], 1, "vbp", "ibias", "copy_mid", "vss", "copy of the bias stack, 5 uA"),
    mos("nmos", "M26", P["bt_w"], P["bt_l"], 1, "copy_mid", "ibias", "vss", "vss"),
    mos("pmos", "M27", 5 * P["pu_w"], P["pu_l"], 5, "vbp", "vbp", "vdd", "vdd", "bias diode, five 1 uA units"),
    mos("pmos", "M28", P["tail_n"] * P["pu_w"], P["pu_l"], int(P["tail_n"]), "btail", "vbp", "vdd", "vdd", f"buffer tail, {P['tail_n']:g} uA"),
    mos("pmos", "M29", P["src_n"] * P["pu_w"], P["pu_l"], int(P["src_n"]), "dummy", "vbp", "vdd", "vdd", f"output source, {P['src_n']:g} uA, above the largest Ix"),
    # dummy-node buffer, two stages, follows the ramp
    mos("pmos", "M30", P["bin_w"], P["bin_l"], 1, "bx", "ramp", "btail", "vdd", "input pair on the ramp, weak inversion"),
    mos("pmos", "M31", P["bin_w"], P["bin_l"], 1, "bdio", "dummy", "btail", "vdd"),
    mos("nmos", "M32", P["bld_w"], P["bld_l"], 1, "bdio", "bdio", "vss", "vss", "first-stage load"),
    mos("nmos", "M33", P["bld_w"], P["bld_l"], 1, "bx", "bdio", "vss", "vss"),
    mos("nmos", "M34", P["sink_n"] * P["bsk_w"], P["bsk_l"], int(P["sink_n"]), "dummy", "bx", "vss", "vss", "output sink, weak inversion for a small gate swing"),
    ("cap", "C1", f"w={P['cc_side']:g}u l={P['cc_side']:g}u", {"p": "bx", "m": "cz"}, "Miller capacitor, 0.22 pF"),
    ("res", "R1", f"w=1u l={P['rz_l']:g}u b=0", {"p": "cz", "m": "dummy"}, "nulling resistor, 3.6 kOhm"),
    # power-down clamps
    mos("pmos", "M35", 2, 0.45, 1, "vbp", "en_h", "vdd", "vdd", "power-down pull-up"),
    mos("nmos", "M36", 1, 0.45, 1, "ibias", "en_b", "vss", "vss", "power-down pull-downs"),
    mos("nmos", "M37", 1, 0.45, 1, "ndiode", "en_b", "vss", "vss"),
    mos("nmos", "M38", 1, 0.45, 1, "dummy", "en_b", "vss", "vss"),
    mos("nmos", "M39", 1, 0.45, 1, "chg", "en_b", "vss", "vss"),
    mos("nmos", "M40", 1, 0.45, 1, "dis", "en_b", "vss", "vss"),
    mos("nmos", "M41", 1, 0.45, 1, "bx", "en_b", "vss", "vss"),
    mos("nmos", "M42", 1, 0.45, 1, "g_chg", "en_b", "vss", "vss"),
    mos("nmos", "M43", 1, 0.45, 1, "g_dis", "en_b", "vss", "vss"),
]
if P["cd_side"] > 0:
    dev.append(("cap", "C2", f"w={P['cd_side']:g}u l={P['cd_side']:g}u", {"p": "dummy", "m": "vss"}, "dummy node"))
write(sys.argv[1], ports, dev, source="mirror.py")
