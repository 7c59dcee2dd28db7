"""Waveform measurements"""

import numpy as np


def read_wrdata(path, names):
    """Time and the named vectors of an ngspice wrdata file, as a dict by name.

    With wr_vecnames the first line names the columns, and a vector is taken by its name. Without
    wr_singlescale ngspice writes a time column before every vector (time, v1, time, v2, ...), so the
    names follow in that order and every time column must agree.
    """
    names = [name.lower() for name in names]
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ValueError(f"can't read waveform {path}: {error}") from None
    header = lines[0].split() if lines else []
    named = bool(header) and not _is_number(header[0])
    if len(lines) < (3 if named else 2):
        raise ValueError(f"waveform {path} is empty")
    try:
        data = np.loadtxt(lines[1:] if named else lines, ndmin=2)
    except ValueError as error:
        raise ValueError(f"waveform {path} is garbled: {error}") from None
    if data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise ValueError(f"waveform {path} is empty or holds a value that is not finite")
    if named:
        header = [word.lower() for word in header]
        if len(header) != data.shape[1] or header[0] != "time":
            raise ValueError(f"waveform {path}: {len(header)} names for {data.shape[1]} columns")
        missing = [name for name in names if name not in header]
        if missing:
            raise ValueError(f"waveform {path} has no vector {', '.join(missing)}")
        columns = {name: data[:, header.index(name)] for name in names}
        columns["time"] = data[:, 0]
        return columns
    if data.shape[1] != 2 * len(names):
        raise ValueError(f"waveform {path}: {data.shape[1]} columns, not time and value for {len(names)} vectors")
    if np.any(data[:, 0::2] != data[:, [0]]):
        raise ValueError(f"waveform {path}: its time columns differ")
    columns = {name: data[:, 2 * index + 1] for index, name in enumerate(names)}
    columns["time"] = data[:, 0]
    return columns


def read_ac(path, names):
    """Frequency and the named complex vectors of an ngspice wrdata file of an AC run.

    With wr_singlescale and wr_vecnames ngspice writes 'frequency' and then each complex vector's
    name twice, over its real and its imaginary column.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ValueError(f"can't read {path}: {error}") from None
    if len(lines) < 3:
        raise ValueError(f"{path} is empty")
    header = [word.lower() for word in lines[0].split()]
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path} is garbled: {error}") from None
    if not header or header[0] != "frequency" or len(header) != data.shape[1] or len(header) % 2 != 1:
        raise ValueError(f"{path} is not an AC run's complex vectors: {' '.join(header[:5])}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds a value that is not finite")
    columns = {"frequency": data[:, 0]}
    for name in names:
        key = name.lower()
        if key not in header[1:]:
            raise ValueError(f"{path} has no vector {name}")
        k = header.index(key)
        if header[k + 1] != key:
            raise ValueError(f"{path}: {name} has no imaginary column")
        columns[key] = data[:, k] + 1j * data[:, k + 1]
    return columns


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def crossings(time, value, level, rising=True):
    """Times at which value crosses level, interpolated, on rising or falling edges."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.shape != value.shape or time.size < 2:
        raise ValueError("time and value must be equal arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not decrease")
    below, above = value[:-1], value[1:]
    edges = np.nonzero((below < 0) & (above >= 0) if rising else (below > 0) & (above <= 0))[0]
    share = -below[edges] / (above[edges] - below[edges])
    return time[edges] + share * (time[edges + 1] - time[edges])


def frequency(time, value, level, periods=8, after=0.0, before=None):
    """Mean frequency over the last given number of whole periods between two times."""
    edges = crossings(time, value, level)
    edges = edges[edges >= after]
    if before is not None:
        edges = edges[edges <= before]
    if edges.size < periods + 1:
        raise ValueError(f"only {edges.size} rising edges after {after:g} s; {periods + 1} needed")
    return periods / (edges[-1] - edges[-1 - periods])


def period_series(time, value, level):
    """Each period's end time and its frequency."""
    edges = crossings(time, value, level)
    if edges.size < 2:
        raise ValueError("fewer than two rising edges")
    return edges[1:], 1.0 / np.diff(edges)


def settle_time(times, values, final, tolerance):
    """First time after which every value stays within a relative tolerance of final."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.size == 0 or times.shape != values.shape:
        raise ValueError("no values to judge")
    if not (np.all(np.isfinite(values)) and np.isfinite(final)) or final == 0:
        raise ValueError("values and final must be finite, and final not zero")
    outside = np.nonzero(np.abs(values / final - 1.0) > tolerance)[0]
    if outside.size == 0:
        return float(times[0])
    if outside[-1] == times.size - 1:
        raise ValueError("the last value is still outside the tolerance")
    return float(times[outside[-1] + 1])


def final_value(values, count=4, tolerance=1e-3):
    """Mean of the last values, which must agree within a relative tolerance."""
    values = np.asarray(values, dtype=float)
    if values.size < count or not np.all(np.isfinite(values[-count:])):
        raise ValueError(f"need {count} finite values at the end")
    last = values[-count:]
    final = float(np.mean(last))
    if final == 0 or np.max(np.abs(last / final - 1.0)) > tolerance:
        raise ValueError("the last values have not settled")
    return final


def linearity_error(x, y):
    """Largest distance from the least-squares line, as a share of span in percent."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size < 3 or x.shape != y.shape or not np.all(np.isfinite(y)):
        raise ValueError("linearity needs three finite points or more")
    slope, offset = np.polyfit(x, y, 1)
    span = y.max() - y.min()
    if span <= 0:
        raise ValueError("no span")
    return float(np.max(np.abs(y - (slope * x + offset))) / span * 100)


def delay_and_offset(slope_a, delay_a, slope_b, delay_b):
    """Split delays seen at two ramp slopes into a fixed time and a voltage offset.

    A turn seen at slope s is delay = fixed + offset / s. Returns (fixed, offset) in s and V.
    """
    values = np.array([slope_a, delay_a, slope_b, delay_b], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError("a slope or delay is not finite")
    if slope_a <= 0 or slope_b <= 0:
        raise ValueError("slopes must be positive magnitudes")
    if abs(slope_a - slope_b) < 0.05 * max(slope_a, slope_b):
        raise ValueError("the two slopes are too close to part a fixed delay from an offset")
    offset = (delay_a - delay_b) / (1.0 / slope_a - 1.0 / slope_b)
    return delay_a - offset / slope_a, offset


def worst(values, key=abs):
    """The value of largest magnitude."""
    values = list(values)
    if not values:
        raise ValueError("no values")
    if not np.all(np.isfinite(values)):
        raise ValueError("a value is not finite")
    return max(values, key=key)
