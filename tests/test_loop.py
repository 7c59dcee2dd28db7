"""Loop-gain measurement tests: Middlebrook's double injection, margins, the probed cell"""

import pathlib
import re

import numpy as np
import pytest

from tvfc import loop, measure

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = pathlib.Path(__file__).with_name("cases") / "loop_gain"

# the element values of cases/loop_gain/loop.cir
GM1, R1, C1 = 1e-3, 100e3, 200e-12
GM2, RO, CO, RI, CI = 1e-3, 20e3, 1e-12, 20e3, 1e-12


def exact_margins():
    """Phase margin and unity-gain frequency of the case's two-pole loop, in closed form."""
    rp = RO * RI / (RO + RI)
    dc = GM1 * R1 * GM2 * rp
    p1, p2 = 1 / (2 * np.pi * R1 * C1), 1 / (2 * np.pi * rp * (CO + CI))
    # |T|^2 = 1: (1 + f^2/p1^2)(1 + f^2/p2^2) = dc^2, a quadratic in f^2
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1**2 + 1 / p2**2, 1 - dc**2
    ugf = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    phase = -np.degrees(np.arctan(ugf / p1) + np.arctan(ugf / p2))
    return 180 + phase, ugf


def case_runs():
    voltage = measure.read_ac(CASES / "voltage.txt", ["v(a)", "v(g)"])
    current = measure.read_ac(CASES / "current.txt", ["i(vprobe)"])
    return voltage, current


def test_margins_of_a_known_loop_as_ngspice_writes_it():
    pm, ugf, gm = loop.margins(*loop.loop_gain(*case_runs(), "v(a)", "v(g)", "i(vprobe)"))
    exact_pm, exact_ugf = exact_margins()
    print(f"measured {pm:.4f} deg at {ugf / 1e6:.4f} MHz; exact {exact_pm:.4f} deg at {exact_ugf / 1e6:.4f} MHz")
    assert 30 < exact_pm < 70
    assert pm == pytest.approx(exact_pm, abs=0.05)
    assert ugf == pytest.approx(exact_ugf, rel=2e-3)
    # two poles never reach -180 degrees
    assert gm == np.inf


def test_voltage_injection_alone_misreads_a_loaded_loop():
    # Tv alone carries the driver's output impedance over the load's, and reads a higher gain
    voltage, _ = case_runs()
    tv = -voltage["v(a)"] / voltage["v(g)"]
    pm, ugf, _ = loop.margins(voltage["frequency"], tv)
    exact_pm, exact_ugf = exact_margins()
    assert ugf > 1.2 * exact_ugf
    assert abs(pm - exact_pm) > 3


def test_current_taken_the_wrong_way_misreads_the_loop():
    # the probe's current taken into the driver in place of the gate turns the loop's sign round
    voltage, current = case_runs()
    current["i(vprobe)"] = -current["i(vprobe)"]
    with np.errstate(divide="ignore", invalid="ignore"), pytest.raises(ValueError, match="sign"):
        loop.margins(*loop.loop_gain(voltage, current, "v(a)", "v(g)", "i(vprobe)"))


def test_swapped_probe_nodes_fail():
    # the gate over the driven node inverts Tv: the loop then has the wrong sign
    voltage, current = case_runs()
    with pytest.raises(ValueError):
        loop.margins(*loop.loop_gain(voltage, current, "v(g)", "v(a)", "i(vprobe)"))


def test_read_ac_takes_real_then_imaginary(tmp_path):
    lines = (CASES / "voltage.txt").read_text().splitlines()
    swapped = [lines[0]]
    for line in lines[1:]:
        words = line.split()
        swapped.append(" ".join([words[0], words[2], words[1]] + words[3:]))
    (tmp_path / "voltage.txt").write_text("\n".join(swapped) + "\n")
    right = measure.read_ac(CASES / "voltage.txt", ["v(a)"])["v(a)"]
    wrong = measure.read_ac(tmp_path / "voltage.txt", ["v(a)"])["v(a)"]
    np.testing.assert_allclose(wrong.real, right.imag)
    np.testing.assert_allclose(wrong.imag, right.real)


def test_read_ac_refuses_a_transient(tmp_path):
    (tmp_path / "wave.txt").write_text(" time v(a)\n 0 1\n 1e-9 1\n 2e-9 1\n")
    with pytest.raises(ValueError):
        measure.read_ac(tmp_path / "wave.txt", ["v(a)"])


def test_read_ac_missing_vector_fails():
    with pytest.raises(ValueError):
        measure.read_ac(CASES / "current.txt", ["i(vother)"])


def test_runs_at_other_frequencies_fail():
    voltage, current = case_runs()
    current["frequency"] = current["frequency"] * 1.01
    with pytest.raises(ValueError):
        loop.loop_gain(voltage, current, "v(a)", "v(g)", "i(vprobe)")


def test_a_loop_that_never_falls_to_unity_fails():
    frequency = np.logspace(1, 3, 50)
    with pytest.raises(ValueError):
        loop.margins(frequency, 100 / (1 + 1j * frequency / 1e9))


def test_gain_margin_of_three_poles():
    # T = 8 / (1 + s/w)^3 turns through -180 deg at sqrt(3) w, where |T| = 1: 0 dB of gain margin
    frequency = np.logspace(3, 9, 1201)
    gain = 8 / (1 + 1j * frequency / 1e6) ** 3
    _, ugf, gm = loop.margins(frequency, gain)
    assert gm == pytest.approx(0.0, abs=0.01)
    assert ugf == pytest.approx(np.sqrt(3) * 1e6, rel=1e-3)


# the probed cell

MIRROR = """.subckt tvfc_mirror a b vdd vss
XM30 bx ramp btail vdd sg13_hv_pmos w=20u l=0.5u ng=1 m=1
XM31 bdio dummy btail vdd sg13_hv_pmos w=20u
+ l=0.5u ng=1 m=1
XM34 dummy bx vss vss sg13_hv_nmos w=16u l=0.5u ng=8 m=1
XC1 bx cz cap_cmim w=12u l=12u m=1
.ends tvfc_mirror
"""


def test_probe_gate_moves_the_one_gate_to_a_port():
    text = loop.probe_gate(MIRROR, "tvfc_mirror", "dummy", "dummy_g")
    lines = text.splitlines()
    assert lines[0] == ".subckt tvfc_mirror_probed a b vdd vss dummy_g"
    assert "XM31 bdio dummy_g btail vdd sg13_hv_pmos w=20u l=0.5u ng=1 m=1" in lines
    # the drain on the node stays
    assert "XM34 dummy bx vss vss sg13_hv_nmos w=16u l=0.5u ng=8 m=1" in lines


def test_probe_gate_refuses_two_gates_or_none():
    two = MIRROR.replace("XM30 bx ramp", "XM30 bx dummy")
    with pytest.raises(ValueError):
        loop.probe_gate(two, "tvfc_mirror", "dummy", "dummy_g")
    with pytest.raises(ValueError):
        loop.probe_gate(MIRROR, "tvfc_mirror", "nowhere", "dummy_g")
    with pytest.raises(ValueError):
        loop.probe_gate(MIRROR, "tvfc_other", "dummy", "dummy_g")


def test_pm_dummy_deck_holds_the_core_instance_lines():
    # the bench joins converter, mirror and C1 as tvfc_core does, the mirror probed
    core = (ROOT / "spice/tvfc_core.spice").read_text()
    deck = (ROOT / "benches/pm_dummy.cir").read_text()
    body = re.search(r"^\.subckt tvfc_core (.*?)$(.*?)^\.ends", core, re.M | re.S)
    ports = body.group(1).split()
    for line in body.group(2).strip().splitlines():
        words = line.split()
        # ports as the bench names them: vss is ground, inn is vs as tvfc_top joins them, vout the Vout source
        nodes = ["0" if word == "vss" else "vs" if word == "inn" else word for word in words[1:-1]]
        cell = words[-1]
        if cell == "tvfc_mirror":
            expected = f"{words[0]} {' '.join(nodes)} dummy_g tvfc_mirror_probed"
        else:
            expected = f"{words[0]} {' '.join(nodes)} {cell}"
        assert expected in deck.splitlines(), expected
    assert set(ports) >= {"vout", "inn", "vs"}
