"""Successive-approximation trim search, as the calibration logic runs it"""

import math
import pathlib
import re

BITS = 5
TARGET_COUNT = 512


def count_of(frequency, clock_hz=32.0e6, periods=8):
    """Clock half-cycles over the given number of periods."""
    if not frequency > 0 or frequency == float("inf"):
        raise ValueError("frequency must be positive and finite")
    return periods * 2 * clock_hz / frequency


def trim_search(measure, target_count=TARGET_COUNT, bits=BITS):
    """Code held by the search, and the counts it saw: {code: count}.

    measure(code) returns the count over eight periods. A larger code lowers the
    frequency, so a bit is kept while the count is at or below the target.
    """
    counts = {}
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        counts[trial] = measure(trial)
        if counts[trial] <= target_count:
            code = trial

    # hold the nearer of the last kept and the last dropped code
    if code not in counts:
        counts[code] = measure(code)
    above = code + 1
    if above in counts and abs(counts[above] - target_count) < abs(counts[code] - target_count):
        code = above
    return code, counts


def base_units(schematic=None):
    """Unit capacitors in the base of C1, read from the trim capacitor's schematic."""
    schematic = schematic or pathlib.Path(__file__).resolve().parents[1] / "xschem/tvfc_trim_cap.sch"
    found = re.search(r"\{name=CB\b[^}]*\bm=(\d+)", pathlib.Path(schematic).read_text())
    if not found:
        raise ValueError(f"{schematic} has no base capacitor CB with its unit count")
    return int(found.group(1))


def predict(count, base, probe=16, target_count=TARGET_COUNT, bits=BITS):
    """Largest code whose count is predicted at or below the target, from the count at the probe code.

    The count scales with C1, which is base + code units.
    """
    code = math.floor(target_count / count * (base + probe) - base)
    return min(max(code, 0), 2**bits - 1)


def confirmed_search(measure, base, probe=16, target_count=TARGET_COUNT, bits=BITS, runs=8, guess=None):
    """The code that trim_search holds, from a prediction and the counts that confirm it.

    measure(codes) returns {code: count} for the codes of one run. While the counts rise with the
    code, the code that the successive-approximation search keeps is the largest one whose count is
    at or below the target, and the held code is the nearer of it and the next code up. A guess, when
    given, is counted with the next code up in the first run in place of the probe.
    """
    top = 2**bits - 1
    if guess is None:
        counts = dict(measure([probe]))
        kept = predict(counts[probe], base, probe, target_count, bits)
    else:
        guess = min(max(int(guess), 0), top - 1)
        counts = dict(measure([guess, guess + 1]))
        kept = predict(counts[guess], base, guess, target_count, bits)
    for _ in range(runs):
        wanted = [code for code in (kept, kept + 1) if code <= top and code not in counts]
        if wanted:
            counts.update(measure(wanted))
        if counts[kept] > target_count and kept > 0:
            kept -= 1
        elif kept < top and counts[kept + 1] <= target_count:
            kept += 1
        else:
            break
    else:
        raise ValueError(f"trim search did not settle in {runs} runs: counts {counts}")

    # hold the nearer of the kept code and the next code up
    held = kept
    if kept < top and abs(counts[kept + 1] - target_count) < abs(counts[kept] - target_count):
        held = kept + 1
    return held, counts
