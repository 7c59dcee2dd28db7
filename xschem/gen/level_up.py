"""Device list of tvfc_level_up."""
import sys
from sch import mos, sizes, write

P = sizes(dict(pull_w=4, cross_w=0.5, cross_l=1), sys.argv[2:])



ports = [("in", "in"), ("out", "out_h"), ("io", "vdd"), ("io", "vdd_core"), ("io", "vss")]
dev = [
    mos("pmos", "M1", 1, 0.45, 1, "inb", "in", "vdd_core", "vdd_core", "input inverter on vdd_core"),
    mos("nmos", "M2", 0.5, 0.45, 1, "inb", "in", "vss", "vss"),
    mos("nmos", "M3", P["pull_w"], 0.45, 1, "h1", "in", "vss", "vss", "pull-downs win against the pmos at 1.08 V gate drive"),
    mos("nmos", "M4", P["pull_w"], 0.45, 1, "h2", "inb", "vss", "vss"),
    mos("pmos", "M5", P["cross_w"], P["cross_l"], 1, "h1", "h2", "vdd", "vdd", "weak cross-coupled pair"),
    mos("pmos", "M6", P["cross_w"], P["cross_l"], 1, "h2", "h1", "vdd", "vdd"),
    mos("pmos", "M7", 2, 0.45, 1, "out_h", "h1", "vdd", "vdd", "output inverter"),
    mos("nmos", "M8", 1, 0.45, 1, "out_h", "h1", "vss", "vss"),
]
write(sys.argv[1], ports, dev, source="level_up.py")
