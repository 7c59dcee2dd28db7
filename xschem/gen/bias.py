"""Device list of tvfc_bias."""
import sys
from sch import mos, sizes, write

P = sizes(dict(pu_w=4, pu_l=8, pc_w=4, pc_l=1, core_n=2, out_n=5, nu_w=20, nu_l=4, ratio=8, seg_n=4, seg_l=40,
         pcd_w=0.5, pcd_l=10, pcs_w=2, pcs_l=2, sp_w=0.5, sp_l=200, sense_w=40, sense_l=2), sys.argv[2:])



def chain(prefix, first, top, bottom, count, length, note):
    nodes = [top] + [f"{prefix}{i}" for i in range(1, int(count))] + [bottom]
    return [("res", f"R{first + i}", f"w=1u l={length:g}u b=0", {"p": nodes[i], "m": nodes[i + 1]}, note if i == 0 else "")
            for i in range(int(count))]


ports = [("in", "en_h"), ("out", "ib_lin"), ("out", "ib_conv"), ("out", "ib_mir"), ("out", "ib_cmph"),
         ("out", "ib_cmpl"), ("io", "vdd"), ("io", "vss")]
pu_w, pu_l, pc_w, pc_l = P["pu_w"], P["pu_l"], P["pc_w"], P["pc_l"]
core_n, out_n, nu_w, nu_l, ratio = P["core_n"], P["out_n"], P["nu_w"], P["nu_l"], P["ratio"]
dev = [
    mos("pmos", "M1", 2, 0.45, 1, "en_b", "en_h", "vdd", "vdd", "enable inverter"),
    mos("nmos", "M2", 1, 0.45, 1, "en_b", "en_h", "vss", "vss"),
    mos("nmos", "M3", nu_w, nu_l, 1, "nb", "nb", "vss", "vss", "core diode, weak inversion"),
    mos("nmos", "M4", ratio * nu_w, nu_l, ratio, "pb", "nb", "ns", "vss", "degenerated side, eight units"),
    mos("pmos", "M5", core_n * pu_w, pu_l, core_n, "xa", "pb", "vdd", "vdd", "core mirror, 1 uA units"),
    mos("pmos", "M6", core_n * pu_w, pu_l, core_n, "xb", "pb", "vdd", "vdd"),
    mos("pmos", "M7", core_n * pc_w, pc_l, core_n, "nb", "pc", "xa", "vdd", "core cascodes"),
    mos("pmos", "M8", core_n * pc_w, pc_l, core_n, "pb", "pc", "xb", "vdd"),
]
for index, pin in enumerate(["ib_lin", "ib_conv", "ib_mir", "ib_cmph", "ib_cmpl"]):
    dev.append(mos("pmos", f"M{9 + 2 * index}", out_n * pu_w, pu_l, out_n, f"xo{index + 1}", "pb", "vdd", "vdd",
                   "output, five units, long for matching" if index == 0 else ""))
    dev.append(mos("pmos", f"M{10 + 2 * index}", out_n * pc_w, pc_l, out_n, pin, "pc", f"xo{index + 1}", "vdd",
                   "output cascode" if index == 0 else ""))
dev += [
    mos("pmos", "M19", P["pcd_w"], P["pcd_l"], 1, "pc", "pc", "vdd", "vdd", "cascode bias diode, dense so the mirror keeps 0.4 V"),
    mos("nmos", "M20", P["pcs_w"], P["pcs_l"], 1, "pc", "nb", "vss", "vss", "cascode bias sink, about 0.4 uA"),
    mos("pmos", "M21", P["sp_w"], P["sp_l"], 1, "su", "en_b", "vdd", "vdd", "start-up pull-up, under 1 uA"),
    mos("nmos", "M22", P["sense_w"], P["sense_l"], 1, "su", "nb", "vss", "vss", "start-up sense, copies the core"),
    mos("nmos", "M23", 1, 0.45, 1, "vdd", "su", "nb", "vss", "start-up kicks on the core diode, mirror and cascode gates"),
    mos("nmos", "M24", 1, 0.45, 1, "pb", "su", "vss", "vss"),
    mos("nmos", "M25", 1, 0.45, 1, "pc", "su", "vss", "vss"),
    mos("nmos", "M26", 1, 0.45, 1, "nb", "en_b", "vss", "vss", "power-down clamps"),
    mos("nmos", "M27", 1, 0.45, 1, "su", "en_b", "vss", "vss"),
]
# Clamp every mirror and cascode node to vdd, so that both devices of each stack are off
for index, node in enumerate(["pb", "pc", "xa", "xb", "xo1", "xo2", "xo3", "xo4", "xo5"]):
    dev.append(mos("pmos", f"M{28 + index}", 1, 0.45, 1, node, "en_h", "vdd", "vdd"))
dev += chain("rs", 1, "ns", "vss", P["seg_n"], P["seg_l"], "core resistor, 41.6 kOhm in equal segments")
write(sys.argv[1], ports, dev, source="bias.py")
