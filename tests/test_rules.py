"""Layout rule script tests"""

import json
import os
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"
CASES = pathlib.Path(__file__).with_name("cases") / "rules"
CELL = "case"

# GDS layer and datatype, typed from the kit's layer map
LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
    "Unused": (63, 0),
}

RULES = ["m1_e", "m1_f"] + [f"m{number}_{kind}" for number in range(2, 6) for kind in "ef"] + ["tm2_br"]

CONVERTER = """
import json, sys
import klayout.db as db
for name, case in json.load(open(sys.argv[1])).items():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(case["cell"])
    for number, datatype, x1, y1, x2, y2 in case["boxes"]:
        cell.shapes(layout.layer(number, datatype)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(case["path"])
"""


def read_cases():
    """Cases from the text files, each a list of boxes and the figures it must give."""
    cases = {}
    for path in sorted(CASES.glob("*.txt")):
        case = None
        for number, line in enumerate(path.read_text().splitlines(), 1):
            words = line.split("#")[0].split()
            if not words:
                continue
            where = f"{path.name}:{number}"
            if words[0] == "case":
                case = cases.setdefault(words[1], {"boxes": [], "expect": {}, "error": None})
            elif case is None:
                raise ValueError(f"{where}: box before the first case")
            elif words[0] == "expect" and words[1] == "error":
                case["error"] = " ".join(words[2:])
            elif words[0] == "expect":
                case["expect"][words[1]] = float(words[2])
            elif words[0] in LAYERS and len(words) == 5:
                case["boxes"].append([*LAYERS[words[0]], *map(float, words[1:])])
            else:
                raise ValueError(f"{where}: cannot read {line!r}")
    return cases


ALL_CASES = read_cases()


@pytest.fixture(scope="session")
def python():
    """An interpreter that imports klayout.db: this one, or the tools' own."""
    for candidate in (sys.executable, os.environ.get("PYTHON_EXE")):
        if candidate and subprocess.run([candidate, "-c", "import klayout.db"], capture_output=True).returncode == 0:
            return candidate
    pytest.fail("no Python interpreter here imports klayout.db")


def write_gds(python, folder, cases):
    """Write each case as a GDS file with one cell, in one run of the converter."""
    table = {
        name: {"cell": CELL, "boxes": case["boxes"], "path": str(folder / f"{name}.gds")} for name, case in cases.items()
    }
    listing = folder / "cases.json"
    listing.write_text(json.dumps(table))
    subprocess.run([python, "-c", CONVERTER, str(listing)], check=True)
    return {name: folder / f"{name}.gds" for name in cases}


@pytest.fixture(scope="session")
def layouts(python, tmp_path_factory):
    return write_gds(python, tmp_path_factory.mktemp("rules"), ALL_CASES)


def run(python, layout, cell=CELL):
    result = subprocess.run([python, str(SCRIPT), str(layout), cell], capture_output=True, text=True, timeout=300)
    print(result.stdout, result.stderr)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    return result, {name: float(value) for name, value in figures.items()}


@pytest.mark.parametrize("name", sorted(ALL_CASES))
def test_case(name, python, layouts):
    case = ALL_CASES[name]
    result, figures = run(python, layouts[name])

    # check a refused layout
    if case["error"]:
        assert result.returncode == 2
        assert case["error"] in result.stderr
        return

    # check every figure named, and no violation elsewhere
    for figure, value in case["expect"].items():
        assert figure in figures, f"{figure} not printed"
        if figure.endswith("_um"):
            assert figures[figure] == pytest.approx(value, abs=0.005)
        else:
            assert figures[figure] == value
    for rule in RULES:
        assert f"{rule}_violations" in figures
    for figure, value in figures.items():
        if figure.endswith("_violations") and figure not in case["expect"]:
            assert value == 0, f"{figure} = {value}"
    expected = 1 if any(value for figure, value in case["expect"].items() if figure.endswith("_violations")) else 0
    assert result.returncode == expected


def test_missing_layout(python, tmp_path):
    result, figures = run(python, tmp_path / "none.gds")
    assert result.returncode == 2
    assert "no layout" in result.stderr
    assert not figures


@pytest.mark.parametrize("content", [b"", b"not a layout\n" * 20, b"\x00\x06\x00\x02\x02\x58" + b"\xff" * 40])
def test_garbled_layout(python, tmp_path, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    result, figures = run(python, path)
    assert result.returncode == 2
    assert "cannot read" in result.stderr
    assert not figures


def test_missing_cell(python, layouts):
    result, figures = run(python, layouts["m1_e_space_0p21"], "tvfc_core")
    assert result.returncode == 2
    assert "no cell tvfc_core" in result.stderr
    assert not figures


def test_nothing_to_measure(python, tmp_path):
    cases = {"unused": {"boxes": [[*LAYERS["Unused"], 0, 0, 1, 1]]}}
    result, figures = run(python, write_gds(python, tmp_path, cases)["unused"])
    assert result.returncode == 2
    assert "no shape on any measured layer" in result.stderr
    assert not figures
