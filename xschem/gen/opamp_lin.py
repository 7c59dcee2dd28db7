"""Device list of tvfc_opamp_lin."""
import sys
from sch import mos, sizes, write

P = sizes(dict(unit_w=4, unit_l=2, out_n=14, tail_n=2, in_w=4, in_l=4, ld_w=8, ld_l=4, cs_w=10, cs_l=1, cs_n=8,
         cc_side=42, rz_l=140), sys.argv[2:])



ports = [("in", "inp"), ("in", "inn"), ("out", "out"), ("in", "ibias"), ("in", "en_h"), ("io", "vdd"), ("io", "vss")]
unit_w, unit_l = P["unit_w"], P["unit_l"]
tail_n, out_n, cs_n = int(P["tail_n"]), int(P["out_n"]), int(P["cs_n"])
cc_pf = 1.5e-3 * P["cc_side"] ** 2
rz_k = 0.26 * P["rz_l"]
dev = [
    mos("pmos", "M1", 2, 0.45, 1, "en_b", "en_h", "vdd", "vdd", "enable inverter"),
    mos("nmos", "M2", 1, 0.45, 1, "en_b", "en_h", "vss", "vss"),
    # bias from ibias
    mos("nmos", "M3", unit_w, unit_l, 1, "ibias", "ibias", "vss", "vss", "bias diode, 5 uA"),
    mos("nmos", "M4", unit_w, unit_l, 1, "pbias", "ibias", "vss", "vss", "1:1 sink into the PMOS diode"),
    mos("pmos", "M5", unit_w, unit_l, 1, "pbias", "pbias", "vdd", "vdd", "PMOS bias diode, one 5 uA unit"),
    mos("pmos", "M6", tail_n * unit_w, unit_l, tail_n, "tail", "pbias", "vdd", "vdd", f"tail, {5 * tail_n} uA"),
    # input pair and load
    mos("pmos", "M7", P["in_w"], P["in_l"], 1, "d1", "inn", "tail", "tail",
        "input pair, strong inversion keeps gm low for a small Miller capacitor"),
    mos("pmos", "M8", P["in_w"], P["in_l"], 1, "n1", "inp", "tail", "tail"),
    mos("nmos", "M9", P["ld_w"], P["ld_l"], 1, "d1", "d1", "vss", "vss", "first-stage load, long for gain, wide to sit near the output gate voltage"),
    mos("nmos", "M10", P["ld_w"], P["ld_l"], 1, "n1", "d1", "vss", "vss"),
    # output stage
    mos("nmos", "M11", cs_n * P["cs_w"], P["cs_l"], cs_n, "out", "n1", "vss", "vss",
        "output sink, wide for gm at 20 to 50 uA"),
    mos("pmos", "M12", out_n * unit_w, unit_l, out_n, "out", "pbias", "vdd", "vdd",
        f"output source, {5 * out_n} uA, covers 40 uA into the network"),
    ("cap", "C1", f"w={P['cc_side']:g}u l={P['cc_side']:g}u", {"p": "n1", "m": "cz"}, f"Miller capacitor, {cc_pf:.1f} pF"),
    ("res", "R1", f"w=1u l={P['rz_l']:g}u b=0", {"p": "cz", "m": "out"}, f"nulling resistor, {rz_k:.0f} kOhm, zero near 2 MHz for phase at crossover"),
    # power-down clamps
    mos("pmos", "M13", 2, 0.45, 1, "pbias", "en_h", "vdd", "vdd", "power-down pull-up"),
    mos("nmos", "M14", 1, 0.45, 1, "ibias", "en_b", "vss", "vss", "power-down pull-downs"),
    mos("nmos", "M15", 1, 0.45, 1, "tail", "en_b", "vss", "vss"),
    mos("nmos", "M16", 1, 0.45, 1, "d1", "en_b", "vss", "vss"),
    mos("nmos", "M17", 1, 0.45, 1, "n1", "en_b", "vss", "vss"),
    mos("nmos", "M18", 2, 0.45, 1, "out", "en_b", "vss", "vss", "pulls amp_out low"),
]
write(sys.argv[1], ports, dev, source="opamp_lin.py")
