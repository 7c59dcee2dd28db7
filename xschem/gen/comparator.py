"""Device list of tvfc_comparator."""
import sys
from sch import mos, sizes, write

P = sizes(dict(in_w=128, in_l=1, in_ng=16, cas_w=4, cas_l=0.5, load_a=66, tail_a=3,
               mid_w=8, mid_l=0.5, load_b=80, tail_b=1.5,
               last_w=4, last_l=0.5, tail_c=2, mirror_w=4, mirror_l=1, follow_w=2, follow_l=0.45,
               trip_w=2, trip_l=0.5, replica_units=0.04, d_units=0.25, up_w=2, up_l=0.45, e_units=0.5,
               unit_w=8, unit_l=1, casc_w=8, casc_l=0.5, ref_units=0.5, shift_p=120,
               sink_w=2, sink_l=4, sink_casc_w=2, sink_casc_l=1, shift=80, res_w=0.5),
          sys.argv[2:])


def res(name, kilohm, p, m, note=""):
    w = P["res_w"]
    return ("res", name, f"w={w:g}u l={kilohm * 1000 / 260 * w:.1f}u b=0", {"p": p, "m": m}, note)


def source(name, units, d, note=""):
    """Cascoded PMOS copy of the reference unit, units times its current."""
    w, l, cw, cl = P["unit_w"] * units, P["unit_l"], P["casc_w"] * units, P["casc_l"]
    ng = max(1, round(units))
    return [mos("pmos", f"{name}", w, l, ng, f"s{d}", "pb", "vdd", "vdd", note),
            mos("pmos", f"{name}C", cw, cl, ng, d, "pc", f"s{d}", "vdd")]


def sink(name, units, d, note="", gate="nb"):
    """Cascoded NMOS copy of the ibias diode, units times its current."""
    w, l, cw, cl = P["sink_w"] * units, P["sink_l"], P["sink_casc_w"] * units, P["sink_casc_l"]
    return [mos("nmos", f"{name}", w, l, 1, f"k{d}", gate, "vss", "vss", note),
            mos("nmos", f"{name}C", cw, cl, 1, d, "ncas", f"k{d}", "vss")]


ports = [("in", "inp"), ("in", "inn"), ("out", "out"), ("in", "ibias"), ("in", "en_h"), ("io", "vdd"), ("io", "vss")]
dev = [
    # enable
    mos("pmos", "M30", 1, 0.45, 1, "enb", "en_h", "vdd", "vdd", "enable inverter"),
    mos("nmos", "M31", 0.5, 0.45, 1, "enb", "en_h", "vss", "vss"),

    # nmos reference with resistor-shifted cascode gate
    mos("nmos", "M20", 2, 0.45, 1, "ibias", "en_h", "ncas", "vss", "series switch, cuts ibias in power-down"),
    res("R1", P["shift"], "ncas", "nb", "sets the cascode drain at about 0.4 V"),
    mos("nmos", "M21", P["sink_w"], P["sink_l"], 1, "nb", "nb", "vss", "vss", "reference diode, 5 uA"),
    mos("nmos", "M22", 0.5, 0.45, 1, "nb", "enb", "vss", "vss", "park nb"),
    mos("nmos", "M23", 0.5, 0.45, 1, "ncas", "enb", "vss", "vss", "park ncas"),

    # pmos reference
    *sink("M24", P["ref_units"], "pc", "pmos reference current"),
    res("R2", P["shift_p"], "pb", "pc"),
    mos("pmos", "M25", P["unit_w"] * P["ref_units"], P["unit_l"], 1, "pb", "pb", "vdd", "vdd", "pmos reference diode"),
    mos("pmos", "M26", 1, 0.45, 1, "pb", "en_h", "vdd", "vdd", "park pb and pc"),
    mos("pmos", "M27", 1, 0.45, 1, "pc", "en_h", "vdd", "vdd"),

    # first stage, sized for offset
    *source("M1", P["tail_a"], "t1", "tail, 10 uA"),
    mos("pmos", "M2", P["in_w"], P["in_l"], P["in_ng"], "d1", "inp", "t1", "t1", "input pair"),
    mos("pmos", "M3", P["in_w"], P["in_l"], P["in_ng"], "d2", "inn", "t1", "t1"),
    mos("pmos", "M2C", P["cas_w"], P["cas_l"], 2, "a1", "vss", "d1", "d1", "cascodes hide the pair's drains"),
    mos("pmos", "M3C", P["cas_w"], P["cas_l"], 2, "a2", "vss", "d2", "d2"),
    res("R3", P["load_a"], "a1", "vss", "resistor loads"),
    res("R4", P["load_a"], "a2", "vss"),

    # second stage
    *source("M4", P["tail_b"], "t2", "tail"),
    mos("pmos", "M5", P["mid_w"], P["mid_l"], 1, "b1", "a1", "t2", "t2"),
    mos("pmos", "M6", P["mid_w"], P["mid_l"], 1, "b2", "a2", "t2", "t2"),
    res("R5", P["load_b"], "b1", "vss"),
    res("R6", P["load_b"], "b2", "vss"),

    # third stage, single-ended into o
    *source("M7", P["tail_c"], "t3", "tail"),
    mos("pmos", "M8", P["last_w"], P["last_l"], 1, "pm", "b1", "t3", "t3"),
    mos("pmos", "M9", P["last_w"], P["last_l"], 1, "o", "b2", "t3", "t3"),
    mos("nmos", "M10", P["mirror_w"], P["mirror_l"], 1, "pm", "pm", "vss", "vss", "mirror"),
    mos("nmos", "M11", P["mirror_w"], P["mirror_l"], 1, "o", "pm", "vss", "vss"),
    mos("nmos", "M12", P["follow_w"], P["follow_l"], 1, "t3", "vg", "o", "vss", "follower parks o just below the trip"),
    mos("nmos", "M29", 0.5, 0.45, 1, "o", "enb", "vss", "vss", "park o"),

    # park level, a quarter of the trip current through replicas of M12 and M13
    *source("M32", P["replica_units"], "vg"),
    mos("nmos", "M33", P["follow_w"], P["follow_l"], 1, "vg", "vg", "vr", "vss"),
    mos("nmos", "M34", P["trip_w"], P["trip_l"], 1, "vr", "vr", "vss", "vss"),
    mos("nmos", "M36", 0.5, 0.45, 1, "vg", "enb", "vss", "vss", "park vg"),

    # current-loaded stages, each trips at its own rail
    mos("nmos", "M13", P["trip_w"], P["trip_l"], 1, "y1", "o", "vss", "vss"),
    mos("nmos", "M13C", P["trip_w"], 0.45, 1, "o2", "ncas", "y1", "vss", "cascode keeps its trip current off vdd"),
    *source("M14", P["d_units"], "o2"),
    mos("pmos", "M15", 0.5, 0.45, 1, "o2", "en_h", "vdd", "vdd", "park o2"),
    mos("pmos", "M16", P["up_w"], P["up_l"], 1, "o3", "o2", "vdd", "vdd"),
    *sink("M17", P["e_units"], "o3"),
    mos("nmos", "M18", 0.5, 0.45, 1, "o3", "enb", "vss", "vss", "park o3"),

    # output gate, held low in power-down
    mos("pmos", "M40", 1, 0.45, 1, "x1", "o3", "vdd", "vdd", "nand with en_h"),
    mos("pmos", "M41", 1, 0.45, 1, "x1", "en_h", "vdd", "vdd"),
    mos("nmos", "M42", 1, 0.45, 1, "x1", "o3", "x2", "vss"),
    mos("nmos", "M43", 1, 0.45, 1, "x2", "en_h", "vss", "vss"),
    mos("pmos", "M44", 2, 0.45, 1, "out", "x1", "vdd", "vdd", "output inverter"),
    mos("nmos", "M45", 1, 0.45, 1, "out", "x1", "vss", "vss"),
]
write(sys.argv[1], ports, dev, source="comparator.py")
