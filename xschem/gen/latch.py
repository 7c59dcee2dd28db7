"""Device list of tvfc_latch."""
import sys
from sch import mos, sizes, write

P = sizes(dict(pass_w=0.5), sys.argv[2:])



ports = [("in", "set"), ("in", "reset"), ("in", "en_h"), ("out", "s1"), ("out", "s2"), ("out", "osc"),
         ("io", "vdd"), ("io", "vss")]
dev = [
    mos("pmos", "M1", 1, 0.45, 1, "enb", "en_h", "vdd", "vdd", "enable inverter"),
    mos("nmos", "M2", 0.5, 0.45, 1, "enb", "en_h", "vss", "vss"),
    # qb, NOR of set, enb and q
    mos("pmos", "M3", 4, 0.45, 1, "y1", "set", "vdd", "vdd", "three in series"),
    mos("pmos", "M4", 4, 0.45, 1, "y2", "enb", "y1", "vdd"),
    mos("pmos", "M5", 4, 0.45, 1, "qb", "q", "y2", "vdd"),
    mos("nmos", "M6", 1, 0.45, 1, "qb", "set", "vss", "vss", "set pulls qb down"),
    mos("nmos", "M7", 0.5, 0.45, 1, "qb", "enb", "vss", "vss", "power-down forces qb low"),
    mos("nmos", "M8", 0.5, 0.45, 1, "qb", "q", "vss", "vss"),
    # q, low on reset with en_h or on qb
    mos("pmos", "M9", 3, 0.45, 1, "z1", "reset", "vdd", "vdd"),
    mos("pmos", "M10", 3, 0.45, 1, "z1", "en_h", "vdd", "vdd"),
    mos("pmos", "M11", 3, 0.45, 1, "q", "qb", "z1", "vdd"),
    mos("nmos", "M12", 1.5, 0.45, 1, "q", "reset", "z2", "vss", "reset pulls q down"),
    mos("nmos", "M13", 1.5, 0.45, 1, "z2", "en_h", "vss", "vss"),
    mos("nmos", "M14", 0.5, 0.45, 1, "q", "qb", "vss", "vss"),
    # outputs
    mos("pmos", "M15", 2, 0.45, 1, "x", "q", "vdd", "vdd", "predriver"),
    mos("nmos", "M16", 1, 0.45, 1, "x", "q", "vss", "vss"),
    mos("pmos", "M17", 6, 0.45, 1, "s1", "x", "vdd", "vdd", "30 fF of switch gates"),
    mos("nmos", "M18", 3, 0.45, 1, "s1", "x", "vss", "vss"),
    mos("nmos", "M23", P["pass_w"], 0.45, 1, "q", "vdd", "qd", "vss", "pass gate matches the predriver delay"),
    mos("pmos", "M24", 2 * P["pass_w"], 0.45, 1, "qd", "vss", "q", "vdd"),
    mos("pmos", "M19", 6, 0.45, 1, "s2", "qd", "vdd", "vdd"),
    mos("nmos", "M20", 3, 0.45, 1, "s2", "qd", "vss", "vss"),
    mos("pmos", "M21", 1, 0.45, 1, "osc", "x", "vdd", "vdd", "osc buffer"),
    mos("nmos", "M22", 0.5, 0.45, 1, "osc", "x", "vss", "vss"),
]
write(sys.argv[1], ports, dev, source="latch.py")
