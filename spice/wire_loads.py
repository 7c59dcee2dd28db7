"""Add the estimated wire loads of spice/tvfc_wire_loads.spice to a leaf cell's netlist."""

import pathlib
import re
import sys

TABLE = pathlib.Path(__file__).with_name("tvfc_wire_loads.spice")


def loads(cell):
    """(capacitance, nets) of a cell from the table's '*+ CELL CAP NET ...' lines."""
    for line in TABLE.read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0] == "*+" and words[1] == cell:
            return words[2], words[3:]
    return None, []


def main(path):
    path = pathlib.Path(path)
    text = path.read_text()
    found = re.search(r"^\.subckt (\S+) ", text, re.M)
    if not found:
        raise SystemExit(f"{path} holds no .subckt")
    cell = found.group(1)
    capacitance, nets = loads(cell)
    if not nets:
        return
    print(f"adding {len(nets)} estimated wire loads of {capacitance} to {cell}")
    for net in nets:
        if not re.search(rf"\s{re.escape(net)}(\s|$)", text.split(".subckt", 1)[1]):
            raise SystemExit(f"{cell} has no net {net}")
    lines = [f"* estimated wire loads, added from {TABLE.name} by {pathlib.Path(__file__).name}"]
    lines += [f"cw_{net} {net} vss {capacitance}" for net in nets]
    text = re.sub(r"^\.ends\b", "\n".join(lines) + "\n.ends", text, count=1, flags=re.M)
    path.write_text(text)


if __name__ == "__main__":
    main(sys.argv[1])
