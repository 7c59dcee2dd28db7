"""Successive-approximation trim search, as the calibration logic runs it"""

BITS = 5


def count_of(frequency, clock_hz=32.0e6, periods=8):
    """Clock half-cycles over the given number of periods."""
    if not frequency > 0 or frequency == float("inf"):
        raise ValueError("frequency must be positive and finite")
    return periods * 2 * clock_hz / frequency


def trim_search(measure, target_count=512, bits=BITS):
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
