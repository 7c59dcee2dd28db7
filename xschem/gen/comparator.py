"""Device list of tvfc_comparator."""
import sys
from sch import mos, sizes, write

P = sizes(dict(cross1_w=1, cross2_w=0.5, tail_w=8, copy_w=1.6, mirror_w=3.2, replica_w=2, replica_load_w=1.2), sys.argv[2:])



ports = [("in", "inp"), ("in", "inn"), ("out", "out"), ("in", "ibias"), ("in", "en_h"), ("io", "vdd"), ("io", "vss")]
dev = [
    # enable
    mos("pmos", "M30", 1, 0.45, 1, "enb", "en_h", "vdd", "vdd", "enable inverter"),
    mos("nmos", "M31", 0.5, 0.45, 1, "enb", "en_h", "vss", "vss"),
    # bias
    mos("nmos", "M20", 2, 0.45, 1, "ibias", "en_h", "nb", "vss", "series switch, cuts ibias in power-down"),
    mos("nmos", "M21", 4, 2, 1, "nb", "nb", "vss", "vss", "reference diode, 5 uA"),
    mos("nmos", "M22", 0.5, 0.45, 1, "nb", "enb", "vss", "vss", "park nb"),
    mos("nmos", "M23", 1, 2, 1, "pb", "nb", "vss", "vss", "quarter copy, about 1.4 uA"),
    mos("pmos", "M24", 1, 1, 1, "pb", "pb", "vdd", "vdd", "pmos reference diode"),
    mos("pmos", "M25", 1, 0.45, 1, "pb", "en_h", "vdd", "vdd", "park pb"),
    mos("pmos", "M26", P["tail_w"], 1, 2, "t1", "pb", "vdd", "vdd", "tail 1, about 11 uA"),
    mos("pmos", "M27", P["tail_w"], 1, 2, "t2", "pb", "vdd", "vdd", "tail 2, about 11 uA"),
    # first stage
    mos("pmos", "M1", 10, 0.45, 2, "a1", "inp", "t1", "t1", "input pair, gm over area"),
    mos("pmos", "M2", 10, 0.45, 2, "a2", "inn", "t1", "t1"),
    mos("nmos", "M3", 2, 0.45, 1, "a1", "a1", "vss", "vss", "diode load"),
    mos("nmos", "M4", 2, 0.45, 1, "a2", "a2", "vss", "vss"),
    mos("nmos", "M5", P["cross1_w"], 0.45, 1, "a1", "a2", "vss", "vss", "cross load, gain about 2"),
    mos("nmos", "M6", P["cross1_w"], 0.45, 1, "a2", "a1", "vss", "vss"),
    # second stage
    mos("pmos", "M7", 4, 0.45, 1, "b1", "a1", "t2", "t2", "second pair"),
    mos("pmos", "M8", 4, 0.45, 1, "b2", "a2", "t2", "t2"),
    mos("nmos", "M9", 2, 0.45, 1, "b1", "b1", "vss", "vss", "diode load"),
    mos("nmos", "M10", 2, 0.45, 1, "b2", "b2", "vss", "vss"),
    mos("nmos", "M11", P["cross2_w"], 0.45, 1, "b1", "b2", "vss", "vss", "light cross load keeps this pole fast"),
    mos("nmos", "M12", P["cross2_w"], 0.45, 1, "b2", "b1", "vss", "vss"),
    # output mirror
    mos("nmos", "M13", P["copy_w"], 0.45, 1, "o", "b1", "vss", "vss", "copy of the b1 diode, carries about 6 uA"),
    mos("nmos", "M14", P["copy_w"], 0.45, 1, "pm", "b2", "vss", "vss", "copy of the b2 diode"),
    mos("pmos", "M15", P["mirror_w"], 0.45, 1, "pm", "pm", "vdd", "vdd", "mirror"),
    mos("pmos", "M16", P["mirror_w"], 0.45, 1, "o", "pm", "vdd", "vdd"),
    mos("pmos", "M17", 0.5, 0.45, 1, "pm", "en_h", "vdd", "vdd", "park pm"),
    mos("pmos", "M18", 0.5, 0.45, 1, "o", "en_h", "vdd", "vdd", "park o"),
    # replica trip stage
    mos("pmos", "M50", P["replica_w"], 0.45, 1, "o2", "o", "vdd", "vdd", "scaled replica of M16, trips near the pm level"),
    mos("nmos", "M51", P["replica_load_w"], 2, 1, "o2", "nb", "vss", "vss", "load under the replica current, trips 0.2 mV early"),
    mos("nmos", "M52", 0.5, 0.45, 1, "o2", "enb", "vss", "vss", "park o2"),
    # output buffer
    mos("pmos", "M53", 1, 0.45, 1, "o3", "o2", "vdd", "vdd", "inverter"),
    mos("nmos", "M54", 0.5, 0.45, 1, "o3", "o2", "vss", "vss"),
    mos("pmos", "M40", 2, 0.45, 1, "x1", "enb", "vdd", "vdd", "nor with enb"),
    mos("pmos", "M41", 2, 0.45, 1, "out", "o3", "x1", "vdd"),
    mos("nmos", "M42", 0.5, 0.45, 1, "out", "o3", "vss", "vss"),
    mos("nmos", "M43", 0.5, 0.45, 1, "out", "enb", "vss", "vss", "holds out low"),
]
write(sys.argv[1], ports, dev, source="comparator.py")
