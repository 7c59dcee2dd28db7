"""Reference count and the trim array's base"""

import pathlib
import re

BITS = 5


def count_of(frequency, clock_hz=32.0e6, periods=8):
    """Clock half-cycles over the given number of periods."""
    if not frequency > 0 or frequency == float("inf"):
        raise ValueError("frequency must be positive and finite")
    return periods * 2 * clock_hz / frequency


def base_units(schematic=None):
    """Unit capacitors in the base of C1, read from the trim capacitor's schematic."""
    schematic = schematic or pathlib.Path(__file__).resolve().parents[1] / "xschem/tvfc_trim_cap.sch"
    found = re.search(r"\{name=CB\b[^}]*\bm=(\d+)", pathlib.Path(schematic).read_text())
    if not found:
        raise ValueError(f"{schematic} has no base capacitor CB with its unit count")
    return int(found.group(1))
