"""Device list of tvfc_converter."""
import sys
from sch import mos, sizes, write

P = sizes(dict(tail_n=1, ref_w=32, ref_l=2, cas_w=16, cas_l=1, in_w=40, in_l=1, load_w=16, load_l=2,
         nb_w=10, nb_l=2, pct_w=4, pct_l=2, pcd_w=12, pcd_l=1, cc_side=30, rz_l=20, seg_l=38.42), sys.argv[2:])



ports = [("in", "inp"), ("in", "inn"), ("out", "vs"), ("out", "gate_p"), ("out", "gate_pc"),
         ("in", "ibias"), ("in", "en_h"), ("io", "vdd"), ("io", "vss")]
dev = [
    mos("pmos", "M1", 2, 0.45, 1, "en_b", "en_h", "vdd", "vdd", "enable inverter"),
    mos("nmos", "M2", 1, 0.45, 1, "en_b", "en_h", "vss", "vss"),
    mos("nmos", "M3", P["nb_w"], P["nb_l"], 1, "ibias", "ibias", "vss", "vss", "bias diode, 5 uA"),
    mos("nmos", "M4", P["tail_n"] * P["nb_w"], P["nb_l"], int(P["tail_n"]), "tail", "ibias", "vss", "vss", "tail, one bias unit, 5 uA"),
    mos("nmos", "M5", P["in_w"], P["in_l"], 4, "d1", "inn", "tail", "vss", "input pair, weak inversion keeps tail headroom at 1.1 V in"),
    mos("nmos", "M6", P["in_w"], P["in_l"], 4, "gate_p", "inp", "tail", "vss"),
    mos("pmos", "M7", P["load_w"], P["load_l"], 1, "d1", "d1", "vdd", "vdd", "load, near the reference gate voltage"),
    mos("pmos", "M8", P["load_w"], P["load_l"], 1, "gate_p", "d1", "vdd", "vdd"),
    mos("pmos", "M9", 8 * P["ref_w"], P["ref_l"], 8, "ref", "gate_p", "vdd", "vdd", "reference, 8 units of 32u/2u, long L for mirror matching, 0.2 V drop at 53 uA"),
    mos("pmos", "M10", 8 * P["cas_w"], P["cas_l"], 8, "vs", "gate_pc", "ref", "vdd", "reference cascode, 8 units of 16u/1u"),
    mos("nmos", "M11", P["nb_w"], P["nb_l"], 1, "gate_pc", "ibias", "vss", "vss", "cascode bias sink, 5 uA"),
    mos("pmos", "M12", P["pct_w"], P["pct_l"], 1, "pc_mid", "gate_pc", "vdd", "vdd", "triode, leaves about 0.2 V across the reference"),
    mos("pmos", "M13", P["pcd_w"], P["pcd_l"], 1, "gate_pc", "gate_pc", "pc_mid", "vdd", "cascode replica at full-scale density"),
    mos("pmos", "M14", 2, 0.45, 1, "gate_p", "en_h", "vdd", "vdd", "power-down pull-ups"),
    mos("pmos", "M15", 2, 0.45, 1, "gate_pc", "en_h", "vdd", "vdd"),
    mos("pmos", "M16", 2, 0.45, 1, "d1", "en_h", "vdd", "vdd"),
    mos("nmos", "M17", 1, 0.45, 1, "ibias", "en_b", "vss", "vss", "power-down pull-down"),
]
if P["cc_side"] > 0:
    dev.append(("cap", "C1", f"w={P['cc_side']:g}u l={P['cc_side']:g}u", {"p": "gate_p", "m": "cz"}, "Miller capacitor, 1.35 pF"))
    dev.append(("res", "R11", f"w=1u l={P['rz_l']:g}u b=0", {"p": "cz", "m": "vs"}, "nulling resistor, 5.3 kOhm"))
nodes = ["vs"] + [f"rs{i}" for i in range(1, 10)] + ["vss"]
for i in range(10):
    dev.append(("res", f"R{i + 1}", f"w=2u l={P['seg_l']:g}u b=0", {"p": nodes[i], "m": nodes[i + 1]},
                "Rs, ten equal 5 kOhm segments" if i == 0 else ""))
write(sys.argv[1], ports, dev, source="converter.py")
