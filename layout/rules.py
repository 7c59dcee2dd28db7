# Latch-up and wide-metal spacing rules
import argparse
import math
import os
import sys

import klayout.db as db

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
}

TIE_REACH = 20.0

# rule, layer, wider than, run above, space (um)
SPACING = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
]
for number in range(2, 6):
    SPACING += [
        (f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24),
        (f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.6),
    ]
SPACING.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

SIDES = 256
PLACES = 20


class LayoutError(Exception):
    pass


def say(text):
    print(f"rules: {text}", flush=True)


def figure(name, value):
    print(f"{name} = {value}", flush=True)


def more(count):
    if count > PLACES:
        say(f"  and {count - PLACES} more")


def key(rule):
    return rule.lower().replace(".", "_") + "_violations"


def load(path, name):
    if not os.path.isfile(path):
        raise LayoutError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}") from None
    cell = layout.cell(name)
    if cell is None:
        tops = ", ".join(top.name for top in layout.top_cells()) or "none"
        raise LayoutError(f"no cell {name} in {path} (top cells: {tops})")
    return layout, cell


def regions(layout, cell):
    shapes = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        shapes[name] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    return shapes


def dbu(layout, microns):
    return round(microns / layout.dbu)


def reach(ties, radius):
    """Points within radius of the ties, as the ties and a stadium around each of their edges."""
    out = ties.dup()

    # keep every vertex on the circle, so that the chords fall inside it and the reach errs short
    steps = [2 * math.pi * (index + 0.5) / SIDES for index in range(SIDES)]
    for edge in ties.edges().each():
        along = math.atan2(edge.dy(), edge.dx())
        points = []
        for angle in steps:
            end = edge.p2 if math.cos(angle - along) > 0 else edge.p1
            points.append(db.Point(round(end.x + radius * math.cos(angle)), round(end.y + radius * math.sin(angle))))
        out.insert(db.Polygon(points))
    return out.merged()


def uncovered(nplus, ties, radius):
    near = ties.interacting(nplus.sized(radius + 1))
    return nplus - reach(near, radius)


def farthest(nplus, ties, layout):
    """Smallest radius around the ties that covers every N+ area, to one database unit."""
    low, high = 0, dbu(layout, TIE_REACH)
    extent = nplus.bbox() + ties.bbox()
    bound = extent.width() + extent.height() + high
    remaining = nplus
    left = uncovered(remaining, ties, high)
    while not left.is_empty():
        if high >= bound:
            raise LayoutError("farthest N+ distance not found within the layout's size")
        low, high, remaining = high, min(2 * high, bound), left
        left = uncovered(remaining, ties, high)

    # keep only what stays uncovered below the radius, so that later steps get smaller
    while high - low > 1:
        middle = (low + high) // 2
        left = uncovered(remaining, ties, middle)
        if left.is_empty():
            high = middle
        else:
            low, remaining = middle, left
    return high * layout.dbu


def latch_up(shapes, layout):
    activ = shapes["Activ"]
    excluded = shapes["NWell"] + shapes["PWell.block"]
    nplus = (activ - shapes["pSD"] - shapes["nSD.block"] - excluded).merged()
    ties = ((activ & shapes["pSD"]) - excluded).merged()
    say(f"LU.b on {nplus.count()} N+ areas and {ties.count()} substrate ties, reach {TIE_REACH} um")
    if nplus.is_empty():
        raise LayoutError("the layout has Activ but no N+ area outside NWell")
    if ties.is_empty():
        raise LayoutError("the layout has Activ but no substrate tie (p+ Activ outside NWell)")

    left = uncovered(nplus, ties, dbu(layout, TIE_REACH))
    failing = nplus.interacting(left)
    figure("lu_b_violations", failing.count())
    for area in list(failing.each())[:PLACES]:
        part = (left & db.Region(area)).bbox()
        say(f"  LU.b N+ area {box_text(area.bbox(), layout)} has {box_text(part, layout)} beyond {TIE_REACH} um")
    more(failing.count())
    figure("lu_b_worst_um", f"{farthest(nplus, ties, layout):.3f}")
    return failing.count()


def wide_spacing(rule, metal, width, run, space, layout):
    half = dbu(layout, width / 2)
    wide = metal.sized(-half).sized(half)

    # turn shielding off, because the wide part lies on its own line's edges and would hide every wide-to-wide pair
    pairs = metal.separation_check(
        wide, dbu(layout, space), False, db.Metrics.Euclidian, None, dbu(layout, run) + 1, None, False
    )
    markers = pairs.polygons(1).merged()
    figure(key(rule), markers.count())
    for marker in list(markers.each())[:PLACES]:
        found = [pair for pair in pairs.each() if db.Region(pair.polygon(1)).interacting(db.Region(marker)).count()]
        closest = min(pair.distance() for pair in found) * layout.dbu
        length = max(min(pair.first.length(), pair.second.length()) for pair in found) * layout.dbu
        say(f"  {rule} at {box_text(marker.bbox(), layout)}: space {closest:.3f} um over {length:.3f} um")
    more(markers.count())
    return markers.count()


def box_text(box, layout):
    scale = layout.dbu
    return f"({box.left * scale:.3f}, {box.bottom * scale:.3f}; {box.right * scale:.3f}, {box.top * scale:.3f}) um"


def main():
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules on a layout")
    parser.add_argument("layout", help="GDS file")
    parser.add_argument("cell", help="top cell")
    arguments = parser.parse_args()

    try:
        say(f"reading {arguments.layout}, cell {arguments.cell}")
        layout, cell = load(arguments.layout, arguments.cell)
        shapes = regions(layout, cell)
        for name, region in shapes.items():
            say(f"  {name}: {region.count()} shapes")
        if all(region.is_empty() for region in shapes.values()):
            raise LayoutError(f"cell {arguments.cell} has no shape on any measured layer")

        # check latch-up where there are devices
        violations = 0
        if shapes["Activ"].is_empty():
            say("LU.b not measured: the cell has no Activ, so it holds no device")
        else:
            violations += latch_up(shapes, layout)

        # check the space beside each wide line
        for rule, name, width, run, space in SPACING:
            metal = shapes[name].merged()
            say(f"{rule} on {metal.count()} {name} shapes: wider than {width} um, run above {run} um, space {space} um")
            violations += wide_spacing(rule, metal, width, run, space, layout)
    except LayoutError as error:
        print(f"rules: error: {error}", file=sys.stderr, flush=True)
        return 2

    say(f"{violations} violations in {len(SPACING) + 1} rules")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
