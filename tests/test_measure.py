"""Waveform measurement tests"""

import pathlib

import numpy as np
import pytest

from tvfc import measure

HIGH = 1.2
EDGE = 2e-9
STEP = 1e-9


def pulses(rises, falls, stop):
    """Trapezoid wave with linear edges that start at the given times, sampled on a 1 ns grid."""
    corners = [(0.0, 0.0)]
    corners += [(start, 0.0) for start in rises] + [(start + EDGE, HIGH) for start in rises]
    corners += [(start, HIGH) for start in falls] + [(start + EDGE, 0.0) for start in falls]
    corners.sort()
    corner_times, corner_values = zip(*corners)
    time = np.union1d(np.arange(0.0, stop, STEP), corner_times)
    return time, np.interp(time, corner_times, corner_values)


def square(frequency, delay, duty, cycles):
    """Square wave of a given frequency, first rising edge and duty cycle, and its edge start times."""
    rises = delay + np.arange(cycles) / frequency
    falls = rises + duty / frequency
    time, value = pulses(rises, falls, delay + (cycles + 0.5) / frequency)
    return time, value, rises, falls


def frequency_step(first, second, cycles):
    """Wave that runs some cycles at one frequency, then as many at another."""
    rises = list(0.1e-6 + np.arange(cycles) / first)
    rises += list(rises[-1] + np.arange(1, cycles + 1) / second)
    rises = np.array(rises)
    falls = rises + 0.25 / second
    time, value = pulses(rises, falls, rises[-1] + 1 / second)
    return time, value, rises


def write_table(path, text):
    path.write_text(text)
    return str(path)


# read_wrdata

CASES = pathlib.Path(__file__).with_name("cases") / "wrdata"
VECTORS = ["v(osc)", "i(vvdd)", "i(vvdd_core)"]


@pytest.mark.parametrize("layout", ["pairs.txt", "named.txt"])
def test_read_wrdata_as_ngspice_writes_it(layout):
    # wrdata.cir draws 330 uA from vdd and 100 uA from vdd_core, and osc runs at 1 MHz
    columns = measure.read_wrdata(CASES / layout, VECTORS)
    print(f"{layout}: {columns['time'].size} samples")
    np.testing.assert_allclose(columns["i(vvdd)"], -330e-6, rtol=1e-6)
    np.testing.assert_allclose(columns["i(vvdd_core)"], -100e-6, rtol=1e-6)
    assert columns["time"][-1] == pytest.approx(3e-6)
    assert measure.frequency(columns["time"], columns["v(osc)"], 0.6, periods=2) == pytest.approx(1e6, rel=1e-6)


def test_read_wrdata_by_name_in_any_order():
    columns = measure.read_wrdata(CASES / "named.txt", ["i(vvdd_core)", "V(OSC)"])
    np.testing.assert_allclose(columns["i(vvdd_core)"], -100e-6, rtol=1e-6)
    assert columns["v(osc)"].max() == pytest.approx(1.2)


def test_read_wrdata_pairs_in_wrong_order_reads_wrong_vector():
    # without names the order of the vectors is all the reader has
    columns = measure.read_wrdata(CASES / "pairs.txt", ["i(vvdd)", "v(osc)", "i(vvdd_core)"])
    assert not np.allclose(columns["i(vvdd)"], -330e-6)


def test_read_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        measure.read_wrdata(tmp_path / "absent.txt", VECTORS)


def test_read_wrdata_missing_vector_fails():
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / "named.txt", ["v(osc)", "i(vvss)"])


def test_read_wrdata_wrong_count_fails():
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / "pairs.txt", VECTORS[:2])


def test_read_wrdata_time_columns_disagree_fails(tmp_path):
    lines = (CASES / "pairs.txt").read_text().splitlines()
    words = lines[5].split()
    words[2] = "9.9e-9"
    lines[5] = " ".join(words)
    path = write_table(tmp_path / "wave.txt", "\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        measure.read_wrdata(path, VECTORS)


@pytest.mark.parametrize("text", [
    "",
    "time v(osc)\n",
    "time v(osc)\n0 1\n1 nan\n",
    "time v(osc)\n0 1\n1\n",
    "time v(osc) i(vvdd)\n0 1\n1 2\n",
    "0 1 0 2\n1 2\n",
])
def test_read_wrdata_garbled_file_fails(tmp_path, text):
    path = write_table(tmp_path / "wave.txt", text)
    with pytest.raises(ValueError):
        measure.read_wrdata(path, ["v(osc)"])


# crossings

def test_rising_crossings_of_square_wave():
    time, value, rises, _ = square(2.0e6, 0.13e-6, 0.3, 10)
    found = measure.crossings(time, value, HIGH / 2)
    np.testing.assert_allclose(found, rises + EDGE / 2, rtol=0, atol=1e-15)


def test_falling_crossings_of_square_wave():
    time, value, _, falls = square(2.0e6, 0.13e-6, 0.3, 10)
    found = measure.crossings(time, value, HIGH / 2, rising=False)
    np.testing.assert_allclose(found, falls + EDGE / 2, rtol=0, atol=1e-15)


def test_crossing_moves_along_edge_with_level():
    # a low level is crossed early on a rising edge and late on a falling one
    time, value, rises, falls = square(1.0e6, 0.2e-6, 0.5, 4)
    level = HIGH / 4
    np.testing.assert_allclose(measure.crossings(time, value, level), rises + EDGE / 4, rtol=0, atol=1e-15)
    np.testing.assert_allclose(measure.crossings(time, value, level, rising=False), falls + 3 * EDGE / 4,
                               rtol=0, atol=1e-15)


def test_crossing_on_a_sample_counts_once():
    assert list(measure.crossings([0, 1, 2, 3], [-1.0, 0.0, 1.0, 2.0], 0.0)) == [1.0]
    assert list(measure.crossings([0, 1, 2, 3], [1.0, 0.0, -1.0, -2.0], 0.0, rising=False)) == [1.0]


def test_crossings_of_garbled_input_fail():
    with pytest.raises(ValueError):
        measure.crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)
    with pytest.raises(ValueError):
        measure.crossings([0.0], [0.0], 0.5)
    with pytest.raises(ValueError):
        measure.crossings([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5)


def test_crossings_with_nan_sample_fail():
    time, value, _, _ = square(2.0e6, 0.13e-6, 0.5, 4)
    value[np.searchsorted(time, 0.13e-6 + 0.5e-6 + EDGE / 2)] = np.nan
    with pytest.raises(ValueError):
        measure.crossings(time, value, HIGH / 2)


# frequency and period_series

def test_frequency_of_square_wave():
    time, value, _, _ = square(2.5e6, 0.11e-6, 0.4, 20)
    assert measure.frequency(time, value, HIGH / 2) == pytest.approx(2.5e6, rel=1e-9)


def test_frequency_after_a_step():
    time, value, rises = frequency_step(1.0e6, 2.0e6, 12)
    assert measure.frequency(time, value, HIGH / 2, after=rises[12]) == pytest.approx(2.0e6, rel=1e-9)
    assert measure.frequency(time, value, HIGH / 2, periods=4, after=0.0) == pytest.approx(2.0e6, rel=1e-9)


def test_frequency_counts_only_the_last_periods():
    # eight periods back from the end reach two cycles into the 1 MHz part
    time, value, rises = frequency_step(1.0e6, 2.0e6, 6)
    expected = 8 / (rises[-1] - rises[-9])
    assert measure.frequency(time, value, HIGH / 2) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(8 / 5e-6, rel=1e-9)


def test_frequency_with_too_few_edges_fails():
    time, value, _, _ = square(2.5e6, 0.11e-6, 0.5, 8)
    with pytest.raises(ValueError):
        measure.frequency(time, value, HIGH / 2, periods=8)
    time, value, rises = frequency_step(1.0e6, 2.0e6, 12)
    with pytest.raises(ValueError):
        measure.frequency(time, value, HIGH / 2, after=rises[-5])


def test_frequency_of_flat_signal_fails():
    time = np.arange(0.0, 1e-6, 1e-9)
    with pytest.raises(ValueError):
        measure.frequency(time, np.full_like(time, HIGH), HIGH / 2)


def test_frequency_with_nan_sample_fails():
    time, value, rises, _ = square(2.5e6, 0.11e-6, 0.5, 20)
    value[np.searchsorted(time, rises[15] + EDGE / 2)] = np.nan
    with pytest.raises(ValueError):
        print(f"frequency with a NaN sample {measure.frequency(time, value, HIGH / 2):.6g} Hz")


def test_period_series_of_step():
    time, value, rises = frequency_step(1.0e6, 2.0e6, 6)
    ends, frequencies = measure.period_series(time, value, HIGH / 2)
    np.testing.assert_allclose(ends, rises[1:] + EDGE / 2, rtol=0, atol=1e-15)
    np.testing.assert_allclose(frequencies, [1.0e6] * 5 + [2.0e6] * 6, rtol=1e-9)


def test_period_series_with_one_edge_fails():
    time, value, _, _ = square(1.0e6, 0.2e-6, 0.5, 1)
    with pytest.raises(ValueError):
        measure.period_series(time, value, HIGH / 2)


# settle_time

def test_settle_time_of_first_order_step():
    tau = 1e-6
    time = np.arange(0.0, 10 * tau, STEP)
    value = 2.0 * (1 - np.exp(-time / tau))
    assert measure.settle_time(time, value, 2.0, 0.01) == pytest.approx(tau * np.log(100), abs=STEP)
    assert measure.settle_time(time, value, 2.0, 0.001) == pytest.approx(tau * np.log(1000), abs=STEP)


def test_settle_time_of_negative_step():
    tau = 1e-6
    time = np.arange(0.0, 10 * tau, STEP)
    value = -2.0 * (1 - np.exp(-time / tau))
    assert measure.settle_time(time, value, -2.0, 0.01) == pytest.approx(tau * np.log(100), abs=STEP)


def test_settle_time_after_last_excursion():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0]
    values = [0.0, 1.5, 0.995, 0.9, 1.005, 0.995, 1.0]
    assert measure.settle_time(times, values, 1.0, 0.01) == 4.0
    assert measure.settle_time(times, [1.0] * 7, 1.0, 0.01) == 0.0


def test_final_value_of_settled_series():
    assert measure.final_value([0.5, 0.9, 1.0002, 0.9999, 1.0001, 0.9998]) == pytest.approx(1.0, abs=1e-6)


def test_final_value_of_series_still_moving_fails():
    print("a series still rising by 0.3% a value has not settled")
    with pytest.raises(ValueError):
        measure.final_value([0.990, 0.993, 0.996, 0.999])
    with pytest.raises(ValueError):
        measure.final_value([1.0, 1.0, 1.0])


def test_settle_time_with_wrong_sign_fails():
    time = np.arange(0.0, 10e-6, STEP)
    value = 2.0 * (1 - np.exp(-time / 1e-6))
    with pytest.raises(ValueError):
        measure.settle_time(time, value, -2.0, 0.01)


def test_settle_time_of_garbled_input_fails():
    with pytest.raises(ValueError):
        measure.settle_time([0.0, 1.0, 2.0], [0.0, 0.5, 0.8], 1.0, 0.01)
    with pytest.raises(ValueError):
        measure.settle_time([], [], 1.0, 0.01)
    with pytest.raises(ValueError):
        measure.settle_time([0.0, 1.0, 2.0], [1.0, 1.0], 1.0, 0.01)


def test_settle_time_with_nan_fails():
    with pytest.raises(ValueError):
        measure.settle_time([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, np.nan, 1.0], 1.0, 0.01)


# linearity_error

def test_linearity_error_of_quadratic():
    # the fit to x^2 + 3x on x = -2..2 is 3x + 2, so the largest residual is 2 on a span of 12
    x = np.arange(-2.0, 3.0)
    assert measure.linearity_error(x, x**2 + 3 * x) == pytest.approx(100 / 6, rel=1e-9)
    assert measure.linearity_error(x[::-1], (x**2 + 3 * x)[::-1]) == pytest.approx(100 / 6, rel=1e-9)


def test_linearity_error_of_dense_quadratic():
    # the least-squares line of x^2 on [0, 1] is x - 1/6, off by 1/6 at both ends
    x = np.linspace(0.0, 1.0, 20001)
    assert measure.linearity_error(x, 5.0 * x**2 - 1.0) == pytest.approx(100 / 6, rel=1e-3)


def test_linearity_error_picks_worst_end():
    # a cubic bends harder at one end, in either order of the points
    x = np.linspace(0.0, 1.0, 11)
    y = x + 0.2 * x**3
    residual = y - np.polyval(np.polyfit(x, y, 1), x)
    expected = np.max(np.abs(residual)) / (y.max() - y.min()) * 100
    assert abs(residual[-1]) > abs(residual[0])
    assert measure.linearity_error(x, y) == pytest.approx(expected, rel=1e-9)
    assert measure.linearity_error(x[::-1], y[::-1]) == pytest.approx(expected, rel=1e-9)
    assert measure.linearity_error(x, -y) == pytest.approx(expected, rel=1e-9)


def test_linearity_error_of_line_is_zero():
    x = np.linspace(-20.0, 85.0, 22)
    assert measure.linearity_error(x, 0.02 * x + 1.5) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("x, y", [
    ([0.0, 1.0], [0.0, 1.0]),
    ([0.0, 1.0, 2.0], [1.0, 1.0, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 2.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
])
def test_linearity_error_of_garbled_input_fails(x, y):
    with pytest.raises(ValueError):
        measure.linearity_error(x, y)


# worst

@pytest.mark.parametrize("values, expected", [
    ([1.0, -3.0], -3.0),
    ([-3.0, 1.0], -3.0),
    ([3.0, -0.5], 3.0),
    ([-0.5, 3.0], 3.0),
    ([2.0, -2.5, 0.5], -2.5),
    ([0.5, -2.5, 2.0], -2.5),
])
def test_worst_is_largest_magnitude_with_sign(values, expected):
    assert measure.worst(values) == expected


@pytest.mark.parametrize("values", [[0.3, -0.7], [-0.7, 0.3]])
def test_worst_by_key(values):
    assert measure.worst(values, key=lambda v: v) == 0.3
    assert measure.worst(values, key=lambda v: -v) == -0.7


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        measure.worst([])
    with pytest.raises(ValueError):
        measure.worst(iter(()))


@pytest.mark.parametrize("values", [[np.nan, 1.0], [1.0, np.nan]])
def test_worst_with_nan_fails(values):
    with pytest.raises(ValueError):
        measure.worst(values)


# fixed delay and threshold offset from two ramp slopes

def test_delay_and_offset_of_known_turns():
    # 2 ns fixed and 0.5 mV offset: 4 ns seen at 0.25 V/us, 3 ns at 0.5 V/us
    fixed, offset = measure.delay_and_offset(0.25e6, 4e-9, 0.5e6, 3e-9)
    assert fixed == pytest.approx(2e-9, abs=1e-15)
    assert offset == pytest.approx(0.5e-3, abs=1e-12)


def test_delay_and_offset_with_swapped_slopes_changes_the_answer():
    fixed, offset = measure.delay_and_offset(0.5e6, 4e-9, 0.25e6, 3e-9)
    assert fixed == pytest.approx(5e-9, abs=1e-15)
    assert offset == pytest.approx(-0.5e-3, abs=1e-12)


def test_delay_and_offset_of_pure_offset_has_no_fixed_part():
    fixed, offset = measure.delay_and_offset(0.2e6, 1e-3 / 0.2e6, 0.4e6, 1e-3 / 0.4e6)
    assert fixed == pytest.approx(0.0, abs=1e-15)
    assert offset == pytest.approx(1e-3, abs=1e-12)


@pytest.mark.parametrize("args", [(0.25e6, 4e-9, 0.25e6, 3e-9), (0.25e6, 4e-9, 0.255e6, 3e-9),
                                  (-0.25e6, 4e-9, 0.5e6, 3e-9), (0.25e6, float("nan"), 0.5e6, 3e-9)])
def test_delay_and_offset_of_bad_input_fails(args):
    with pytest.raises(ValueError):
        measure.delay_and_offset(*args)
