"""Drawn leaf schematics against their recorded device lists"""

import pathlib

import pytest

from record_devices import CASES, ROOT, device_lines

NETLISTS = ROOT / "build/netlists"
CELLS = sorted(path.stem for path in CASES.glob("tvfc_*.devices"))


def recorded(cell):
    lines = (CASES / f"{cell}.devices").read_text().splitlines()
    return [line for line in lines if not line.startswith("#")]


def test_every_leaf_cell_is_recorded():
    drawn = sorted(path.stem for path in (ROOT / "xschem").glob("tvfc_*.sch"))
    assert drawn == CELLS


@pytest.mark.parametrize("cell", CELLS)
def test_netlist_matches_recorded_devices(cell):
    print(f"comparing {cell} with its recorded devices")
    path = NETLISTS / f"{cell}.spice"
    if not path.exists():
        pytest.fail(f"{path} is missing: run make netlists")
    assert device_lines(path.read_text()) == recorded(cell)


def test_device_lines_ignore_order_and_wire_loads():
    text = (".subckt cell a b vss\nXM2 b a vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1\n"
            "* comment\nXM1 a b vss vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1\ncw_a a vss 3f\n.ends\n")
    assert device_lines(text) == [".subckt cell a b vss",
                                  "XM1 a b vss vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1",
                                  "XM2 b a vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1"]


def test_device_lines_see_a_swapped_net():
    first = ".subckt cell a b vss\nXM1 a b vss vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1\n.ends\n"
    second = first.replace("XM1 a b", "XM1 b a")
    assert device_lines(first) != device_lines(second)


def test_device_lines_refuse_an_empty_netlist():
    with pytest.raises(ValueError):
        device_lines("* nothing\n")
    with pytest.raises(ValueError):
        device_lines(".subckt cell a\n.ends\n")
