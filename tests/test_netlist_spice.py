"""Structural Verilog to SPICE tests"""

import importlib.util
import os
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/logic/counter.v"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

spec = importlib.util.spec_from_file_location("netlist_spice", ROOT / "flow/netlist_spice.py")
netlist_spice = importlib.util.module_from_spec(spec)
spec.loader.exec_module(netlist_spice)

# counter.v as SPICE, pins in the kit's order
EXPECTED = """\
.subckt counter clk rst_n step count_1 count_0 low spare vdd vss
vshort1 low vss 0
x_2_ clk_n clk vdd vss sg13g2_inv_1
x_3_ next_0_ count_0 step vdd vss sg13g2_xor2_1
x_4_ _0_ count_0 step count_1 vdd vss sg13g2_a21o_1
xcount_0___DFF_NN0_ count_0 clk_n next_0_ rst_n vdd vss sg13g2_dfrbpq_1
xcount_1___DFF_NN0_ count_1 clk_n _0_ rst_n vdd vss sg13g2_dfrbpq_1
x_5_ spare vdd vss sg13g2_tiehi
x_6_ x_6__Y_open vdd count_0 vdd vss sg13g2_nand2_1
.ends counter
"""


def convert(text, kit=KIT):
    module = netlist_spice.parse(text)["counter"]
    spice = netlist_spice.to_spice(module, netlist_spice.read_kit_pins(kit), "counter.v")
    body = spice[spice.index(".subckt"):]
    print(f"converted {len(module.instances)} cells, {len(body.splitlines())} lines")
    return body


def test_counter_as_yosys_writes_it():
    assert convert(CASE.read_text()) == EXPECTED


def test_generated_header_names_its_source():
    module = netlist_spice.parse(CASE.read_text())["counter"]
    spice = netlist_spice.to_spice(module, netlist_spice.read_kit_pins(KIT), "counter.v")
    assert spice.startswith("* counter")
    assert "flow/netlist_spice.py from counter.v" in spice.splitlines()[1]


def test_swapped_pin_changes_the_answer():
    text = CASE.read_text().replace(".A1(count[0])", ".A1(count[1])").replace(".B1(count[1])", ".B1(count[0])")
    body = convert(text)
    assert body != EXPECTED
    assert "x_4_ _0_ count_1 step count_0 vdd vss sg13g2_a21o_1" in body


def test_swapped_net_changes_the_answer():
    text = CASE.read_text().replace(".D(\\next[0] )", ".D(_0_)", 1)
    body = convert(text)
    assert body != EXPECTED
    assert "xcount_0___DFF_NN0_ count_0 clk_n _0_ rst_n vdd vss sg13g2_dfrbpq_1" in body


def test_pin_order_comes_from_the_kit(tmp_path):
    # the same cells with every pin list reversed, one split over a continuation line
    lines = []
    for name, pins in netlist_spice.read_kit_pins(KIT).items():
        lines.append(f".subckt {name} {' '.join(reversed(pins))}")
        lines.append(".ends")
    kit = tmp_path / "reversed.spice"
    text = "\n".join(lines) + "\n"
    text = text.replace(".subckt sg13g2_inv_1 VSS VDD A Y", ".subckt sg13g2_inv_1 VSS VDD\n+ A Y")
    assert "\n+ A Y" in text
    kit.write_text(text)
    body = convert(CASE.read_text(), kit)
    assert body != EXPECTED
    assert "x_2_ vss vdd clk clk_n sg13g2_inv_1" in body


def test_bus_assign_and_concatenation():
    text = """
module top(a, y);
  input [2:0] a;
  output [3:0] y;
  assign y = {1'b1, a[0], a[2:1]};
endmodule
"""
    module = netlist_spice.parse(text)["top"]
    spice = netlist_spice.to_spice(module, {"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"]}, "top.v")
    print(spice)
    assert ".subckt top a_2 a_1 a_0 y_3 y_2 y_1 y_0 vdd vss" in spice
    for short in ("y_2 a_0 0", "y_1 a_2 0", "y_0 a_1 0", "y_3 vdd 0"):
        assert any(line.endswith(short) for line in spice.splitlines()), short


GARBLED = {
    "truncated": lambda text: text[: text.index("endmodule")],
    "unknown cell": lambda text: text.replace("sg13g2_xor2_1", "nokit_xor2_1"),
    "unknown pin": lambda text: text.replace(".B1(count[1])", ".C1(count[1])"),
    "undeclared net": lambda text: text.replace(".A(clk)", ".A(clock)"),
    "bus on a pin": lambda text: text.replace(".A(clk)", ".A(count)"),
    "bit outside its bus": lambda text: text.replace(".B(step)", ".B(count[2])"),
    "unknown constant": lambda text: text.replace(".A(1'h1)", ".A(1'hx)"),
    "stray character": lambda text: text.replace("wire _0_;", "wire _0_ @;"),
    "supplies tied": lambda text: text.replace("assign low = 1'h0;", "assign low = 1'h0;\n  assign low = 1'h1;"),
    "assign widths": lambda text: text.replace("assign count[1] = _1_;", "assign count = _1_;"),
    "empty": lambda text: "",
}


@pytest.mark.parametrize("fault", GARBLED)
def test_garbled_netlist_fails(fault):
    print(f"garbled: {fault}")
    text = GARBLED[fault](CASE.read_text())
    with pytest.raises(netlist_spice.NetlistError):
        convert(text)


def test_command_writes_the_subcircuit(tmp_path):
    output = tmp_path / "counter.spice"
    assert netlist_spice.main([str(CASE), str(output), "--kit", str(KIT)]) == 0
    assert output.read_text().endswith(EXPECTED)


def test_command_fails_on_a_missing_netlist(tmp_path):
    output = tmp_path / "counter.spice"
    assert netlist_spice.main([str(tmp_path / "absent.v"), str(output), "--kit", str(KIT)]) == 1
    assert not output.exists()


def test_command_fails_on_a_missing_kit(tmp_path):
    output = tmp_path / "counter.spice"
    assert netlist_spice.main([str(CASE), str(output), "--kit", str(tmp_path / "nokit.spice")]) == 1
    assert not output.exists()


def rtl_pins():
    """tvfc_cal's ports in the RTL's order, buses as the netlist writer spells their bits."""
    text = (ROOT / "rtl/tvfc_cal.sv").read_text()
    header = text[text.index(") (") + 3:text.index(");")]
    pins = []
    for line in header.splitlines():
        found = re.search(r"(?:input|output)\s+logic\s*(?:\[(\d+):0\])?\s*(\w+)", line)
        if found:
            width, name = found.groups()
            pins += [f"{name}_{bit}" for bit in range(int(width), -1, -1)] if width else [name]
    return pins


def test_power_down_deck_wires_the_logic_in_its_port_order():
    # the deck connects tvfc_cal by position, so its nets must follow the RTL's ports one for one
    deck = (ROOT / "benches/ipd.sp").read_text()
    found = re.search(r"^xlogic (.*?)\s+tvfc_cal$", deck.replace("\n+", " "), re.M)
    nets = found.group(1).split()
    pins = rtl_pins() + ["vdd", "vss"]
    assert len(nets) == len(pins) == 26
    expected = {"trim_4": "trim4", "trim_0": "trim0", "ref_count_10": "count10", "ref_count_0": "count0",
                "pd": "pd_logic", "vdd": "vdd_logic", "vss": "0"}
    for pin, net in zip(pins, nets):
        assert net == expected.get(pin, pin.replace("trim_", "trim").replace("ref_count_", "count")), pin
