"""Device list of tvfc_level_down."""
import sys
from sch import mos, sizes, write



ports = [("in", "in_h"), ("out", "out"), ("io", "vdd_core"), ("io", "vss")]
dev = [
    mos("pmos", "M1", 2, 0.45, 1, "inb", "in_h", "vdd_core", "vdd_core", "gate takes vdd level"),
    mos("nmos", "M2", 0.5, 0.45, 1, "inb", "in_h", "vss", "vss"),
    mos("pmos", "M3", 2, 0.45, 1, "out", "inb", "vdd_core", "vdd_core", "drives the logic input"),
    mos("nmos", "M4", 1, 0.45, 1, "out", "inb", "vss", "vss"),
]
write(sys.argv[1], ports, dev, source="level_down.py")
