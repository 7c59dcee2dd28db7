"""Tests of the command benches' own measurements"""

import pathlib

import numpy as np
import pytest

from tvfc import bench, measure, model, network


def square(frequency, periods, points=400):
    time = np.linspace(0, periods / frequency, periods * points + 1)
    osc = np.where((time * frequency) % 1 < 0.5, 1.2, 0.0)
    return time, osc


def test_supply_current_known_value(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD_CORE", "1.2")
    time, osc = square(1e6, 12)
    current = 250e-6 + 50e-6 * np.sin(2 * np.pi * 1e6 * time)
    print("mean over whole periods of 250 uA with a 50 uA ripple")
    assert bench.supply_current(time, current, osc) == pytest.approx(250e-6, rel=1e-3)


def test_supply_current_needs_whole_periods(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD_CORE", "1.2")
    time, osc = square(1e6, 4)
    with pytest.raises(ValueError):
        bench.supply_current(time, np.ones_like(time), osc)


# ss_cold runs about 17% below the typical frequency at a given code (rppd and cmim at their slow corner)
SLOWEST_SCALE = 0.8


@pytest.mark.parametrize("sel, tth, code", [(True, 25.0, 16), (True, 25.0, 31), (True, 25.0, 0), (False, -5.0, 31)])
def test_first_run_covers_its_periods_at_the_slowest_corner(sel, tth, code):
    lowest = SLOWEST_SCALE * bench.expected_frequency(sel, tth, code)
    length = bench.phase_length(bench.SETTLE, bench.PERIODS, bench.expected_frequency(sel, tth, code))
    print(f"code {code}, thermistor {tth} C: {length * 1e6:.2f} us for {bench.PERIODS + 1} periods at {lowest / 1e6:.3f} MHz")
    assert length >= bench.SETTLE + (bench.PERIODS + 1) / lowest


def test_phase_that_runs_too_slow_for_its_length_fails():
    # a frequency at half the expected one leaves too few edges in the phase's window, and the measure says so
    expected = bench.expected_frequency(True, 25.0, 16)
    length = bench.phase_length(bench.SETTLE, bench.PERIODS, expected)
    time, osc = square(0.5 * expected, int(length * expected) + 1)
    with pytest.raises(ValueError):
        bench.measure.frequency(time, osc, 0.6, bench.PERIODS, after=bench.SETTLE, before=length)


def test_expected_frequency_follows_the_trim_and_the_thermistor():
    assert bench.expected_frequency(True, 25.0, bench.CENTRE_CODE) == pytest.approx(1e6)
    assert bench.expected_frequency(True, 25.0, 31) < bench.expected_frequency(True, 25.0, 0)
    assert bench.expected_frequency(False, -5.0, 14) == pytest.approx(1e6 * bench.network.frequency_ratio(-5.0))


def test_start_time_parameter_is_ten_us():
    assert bench.start_time_parameter() == pytest.approx(10.0)


def test_context_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(bench.SimulationError):
        bench.Context()



# Start of each run

def test_held_start_enables_from_time_zero_and_holds_the_ramp():
    phases = [bench.Phase(0.0, True, 13), bench.Phase(6e-6, True, 14)]
    held = bench.logic_sources(phases, 12e-6, held=True)
    assert "ven en_src 0 {vdd_core}\n" in held
    assert bench.HOLDS in held
    from_power_down = bench.logic_sources(phases, 12e-6)
    assert f"pwl(0 0 {bench.EN_AT:.6g} 0" in from_power_down
    assert ".ic" not in from_power_down


class FakeRuns:
    """A context whose held operating point fails, recording each run's start and length."""

    def __init__(self, fail_held, ended=None):
        self.scale = None
        self.fail_held = fail_held
        self.ended = ended
        self.starts = []

    def transient(self, name, tth, phases, stop, vdd=None, vectors=(), held=False, end_after=None):
        self.starts.append((held, stop, end_after))
        if held and self.fail_held:
            raise bench.OperatingPointError("no operating point")
        end = stop if self.ended is None else self.ended
        return {"held": held, "time": np.array([0.0, end])}


@pytest.mark.parametrize("fail_held", [False, True])
def test_run_falls_back_to_power_down_when_the_held_point_fails(fail_held):
    runs = FakeRuns(fail_held)
    columns, windows = bench.Context.phased(runs, "probe", 25, [(True, 13)], bench.PERIODS)
    settle = bench.SETTLE if fail_held else bench.HELD_SETTLE
    assert columns["held"] == (not fail_held)
    assert windows[0][0] == pytest.approx(settle)
    assert [held for held, _, _ in runs.starts] == ([True, False] if fail_held else [True])
    assert runs.starts[-1][1] == pytest.approx(windows[0][1])


def test_run_ends_after_the_last_windows_periods_and_its_window_with_it():
    # two steps: the end comes after the second step's settling and one period at the margin's
    # frequency, inside its length, and the last window closes where the run ended
    runs = FakeRuns(False, ended=5.0e-6)
    runs.scale = 1.0
    steps = [(True, 13), (True, 14)]
    _, windows = bench.Context.phased(runs, "probe", 25, steps, 1)
    (_, stop, end_after), = runs.starts
    period = 1 / (0.93 * bench.expected_frequency(True, 25, 14))
    assert end_after == pytest.approx(windows[1][0] + period)
    assert windows[0][1] < end_after < stop
    assert windows[1] == (pytest.approx(windows[1][0]), 5.0e-6)
    runs.ended = None
    _, windows = bench.Context.phased(runs, "probe", 25, steps, 1, end=False)
    (_, stop, end_after) = runs.starts[-1]
    assert end_after is None
    assert windows[1][1] == pytest.approx(stop)


def test_end_lines_pause_at_osc_low_after_the_time_then_at_its_rise(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD_CORE", "1.32")
    first, then = bench.end_lines(2.0e-6, 3.0e-6)
    assert first == "stop when time > 2e-06 when v(osc) < 0.66"
    assert then.splitlines() == ["let reached = time[length(time) - 1]", "if reached < 2.999999e-06",
                                 "  delete all", "  stop when v(osc) > 0.66", "  resume", "end"]
    assert bench.end_lines(None, 3.0e-6) == ("", "")
    with pytest.raises(ValueError):
        bench.end_lines(3.5e-6, 3.0e-6)


class FakeReference:
    """A context that runs the reference at a known frequency for each code."""

    def __init__(self, hz):
        self.hz = hz
        self.runs = []

    def frequencies(self, name, tth, steps, periods=bench.PERIODS, vdd=None):
        self.runs.append((name, tth, steps))
        return [self.hz[code] for _, code in steps]


def found_at(code, reference):
    return model.Search(code, 512, {"scale": 1.0}, code, reference, {})


def test_reference_count_reuses_the_search_transient_at_the_held_code():
    ctx = FakeReference({13: 1.0e6})
    assert bench.reference_count(ctx, found_at(13, (13, 0.998e6))) == pytest.approx(512 / 0.998)
    assert ctx.runs == []


def test_reference_count_runs_the_held_code_when_the_search_scaled_another():
    ctx = FakeReference({13: 1.002e6, 14: 0.990e6})
    assert bench.reference_count(ctx, found_at(13, (14, 0.990e6))) == pytest.approx(512 / 1.002)
    assert ctx.runs == [("reference_13", 25, [(True, 13)])]


# Temperature read back from the model's points

def test_readback_error_has_the_sign_of_the_reading():
    reference = 0.997e6
    figures = {"point_0": reference * float(network.frequency_ratio(11.0)),
               "point_1": reference * float(network.frequency_ratio(30.0))}
    errors = bench.readback_errors(figures, np.array([10.0, 30.0]), reference)
    # the data sheet's table and its Steinhart-Hart fit differ by under 0.01 C here
    assert errors == pytest.approx([1.0, 0.0], abs=0.01)


# Loop delay from the overshoot of the ramp

def triangle(slope_up, slope_down, vh, vl, over_top, over_bottom, turns, step=1e-9):
    """Ramp that turns over_top seconds after passing vh and over_bottom seconds after passing vl."""
    high = vh + slope_up * over_top
    low = vl - slope_down * over_bottom
    corners = [(0.0, low)]
    for _ in range(turns):
        time, value = corners[-1]
        corners.append((time + (high - low) / slope_up, high))
        corners.append((corners[-1][0] + (high - low) / slope_down, low))
    times, values = zip(*corners)
    grid = np.union1d(np.arange(0.0, times[-1], step), times)
    return grid, np.interp(grid, times, values)


@pytest.mark.parametrize("over_top, over_bottom", [(3e-9, -1e-9), (-1e-9, 3e-9), (0.5e-9, 0.5e-9)])
def test_overshoot_delays_of_known_ramp(over_top, over_bottom):
    time, ramp = triangle(0.25e6, 0.30e6, 0.617, 0.422, over_top, over_bottom, 6)
    window = (time[-1] * 0.3, time[-1])
    vh = np.full_like(time, 0.617)
    vl = np.full_like(time, 0.422)
    td_top, td_bottom, slope_up, slope_down = bench.overshoot_delays(time, ramp, vh, vl, window)
    print(f"top {td_top * 1e9:.3f} ns, bottom {td_bottom * 1e9:.3f} ns, slopes {slope_up * 1e-6:.4f} "
          f"and {slope_down * 1e-6:.4f} V/us")
    assert td_top == pytest.approx(over_top, abs=0.02e-9)
    assert td_bottom == pytest.approx(over_bottom, abs=0.02e-9)
    assert slope_up == pytest.approx(0.25e6, rel=1e-3)
    assert slope_down == pytest.approx(0.30e6, rel=1e-3)


def test_overshoot_delays_take_the_threshold_before_its_kick():
    # each turn kicks vh up and vl down by 0.5 mV for 150 ns, which moves the thresholds' window means
    # by a few tens of uV, or 0.2 ns at these slopes; the approach before each turn is undisturbed
    time, ramp = triangle(0.25e6, 0.25e6, 0.617, 0.422, 1e-9, 2e-9, 6)
    window = (time[-1] * 0.3, time[-1])
    slope = np.diff(ramp)
    apexes = time[1:-1][np.diff(np.sign(slope)) != 0]
    kicked = np.zeros_like(time)
    for apex in apexes:
        kicked[(time > apex) & (time < apex + 150e-9)] = 0.5e-3
    vh, vl = 0.617 + kicked, 0.422 - kicked
    td_top, td_bottom, _, _ = bench.overshoot_delays(time, ramp, vh, vl, window)
    print(f"top {td_top * 1e9:.3f} ns, bottom {td_bottom * 1e9:.3f} ns")
    assert td_top == pytest.approx(1e-9, abs=0.02e-9)
    assert td_bottom == pytest.approx(2e-9, abs=0.02e-9)


def test_fixed_delay_and_offset_from_two_known_ramps():
    # each turn overshoots by 1.5 ns fixed plus 0.6 mV (top) or 1.0 mV (bottom) over its slope
    fits = []
    for slope in (0.18e6, 0.36e6):
        over_top, over_bottom = 1.5e-9 + 0.6e-3 / slope, 1.5e-9 + 1.0e-3 / (1.2 * slope)
        time, ramp = triangle(slope, 1.2 * slope, 0.617, 0.422, over_top, over_bottom, 6)
        vh, vl = np.full_like(time, 0.617), np.full_like(time, 0.422)
        fits.append(bench.overshoot_delays(time, ramp, vh, vl, (time[-1] * 0.3, time[-1])))
    (top_a, bottom_a, up_a, down_a), (top_b, bottom_b, up_b, down_b) = fits
    fixed, offset = measure.delay_and_offset(up_a, top_a, up_b, top_b)
    assert fixed == pytest.approx(1.5e-9, abs=0.05e-9)
    assert offset == pytest.approx(0.6e-3, abs=0.01e-3)
    fixed, offset = measure.delay_and_offset(down_a, bottom_a, down_b, bottom_b)
    assert fixed == pytest.approx(1.5e-9, abs=0.05e-9)
    assert offset == pytest.approx(1.0e-3, abs=0.01e-3)


def test_overshoot_delays_with_swapped_thresholds_fails():
    # the ramp never leaves either swapped threshold by the fitting band, so no turn is found
    time, ramp = triangle(0.25e6, 0.25e6, 0.617, 0.422, 2e-9, 2e-9, 6)
    window = (time[-1] * 0.3, time[-1])
    with pytest.raises(ValueError):
        bench.overshoot_delays(time, ramp, np.full_like(time, 0.422), np.full_like(time, 0.617), window)


def test_overshoot_delays_ignore_a_spike_at_the_turn():
    # a 2 mV spike right at the lower turn leaves the fitted lines, and so the delay, unchanged
    time, ramp = triangle(0.25e6, 0.25e6, 0.617, 0.422, 1e-9, 1e-9, 6)
    window = (time[-1] * 0.3, time[-1])
    flat = np.full_like(time, 0.617), np.full_like(time, 0.422)
    clean = bench.overshoot_delays(time, ramp, *flat, window)
    bottoms = np.nonzero((np.diff(np.sign(np.diff(ramp))) > 0))[0] + 1
    spiked = ramp.copy()
    spiked[bottoms[-1]] -= 0.002
    assert bench.overshoot_delays(time, spiked, *flat, window)[1] == pytest.approx(clean[1], abs=1e-12)


def test_overshoot_delays_of_too_short_window_fails():
    time, ramp = triangle(0.25e6, 0.25e6, 0.617, 0.422, 2e-9, 2e-9, 6)
    with pytest.raises(ValueError):
        bench.overshoot_delays(time, ramp, np.full_like(time, 0.617), np.full_like(time, 0.422), (0.0, 1.0e-6))


def test_charge_voltage_weights_the_plates_by_their_units():
    assert bench.charge_voltage(1.0, 0.0, 0, 49) == 0.0
    assert bench.charge_voltage(1.0, 0.0, 31, 49) == pytest.approx(31 / 80)
    assert bench.charge_voltage(0.0, 1.0, 31, 49) == pytest.approx(49 / 80)


def test_c1_probes_follow_the_netlist(tmp_path):
    schematic = tmp_path / "cells.spice"
    schematic.write_text(".subckt tvfc_trim_cap ramp top base\n.ends\n")
    assert bench.c1_probes(schematic) == ("v(xtop.xcore.xtrim.top)", "v(xtop.xcore.xtrim.base)")
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(".subckt tvfc_core vout ramp\nC1 xtrim_top 0 1p\n.ends\n")
    assert bench.c1_probes(extracted) == ("v(xtop.xcore.xtrim_top)", "v(xtop.xcore.xtrim_base)")


# Logic power from OpenSTA's report
# tests/cases/power/tvfc_cal_typ.log is flow/power.tcl's report on the routed tvfc_cal at the typical
# Liberty with a data activity of 0.1, as OpenSTA wrote it.
POWER_CASE = pathlib.Path(__file__).resolve().parent / "cases/power/tvfc_cal_typ.log"
POWER_TOTAL_LINE = "Total                1.903813099e-04 4.362290565e-05 1.198544481e-07 2.341240615e-04"


def gated_totals(report):
    lines = report.split("gated cells")[1].splitlines()[4:]
    return [float(line.split()[3]) for line in lines if len(line.split()) == 5]


def test_logic_power_takes_the_gated_cells_out():
    report = POWER_CASE.read_text()
    assert POWER_TOTAL_LINE in report
    gated = gated_totals(report)
    assert len(gated) == 64
    share = 7 / 2460
    expected = 2.341240615e-04 - sum(gated) * (1 - share)
    assert bench.logic_power(report) == pytest.approx(expected, rel=1e-9)
    # about 111 uA at 1.2 V, where the whole clock would draw 195 uA
    assert bench.logic_power(report) / 1.2 == pytest.approx(111.0e-6, rel=2e-3)


def test_logic_power_with_a_gated_cell_missing_fails():
    lines = POWER_CASE.read_text().splitlines()
    cut = max(index for index, line in enumerate(lines) if line.strip().endswith("_DFFE_PN0P_"))
    with pytest.raises(bench.SimulationError):
        bench.logic_power("\n".join(lines[:cut] + lines[cut + 1:]))


def test_logic_power_reads_the_total_column():
    report = POWER_CASE.read_text()
    swapped = report.replace(POWER_TOTAL_LINE,
                             "Total                2.341240615e-04 4.362290565e-05 1.198544481e-07 1.903813099e-04")
    assert bench.logic_power(swapped) != pytest.approx(bench.logic_power(report), rel=1e-3)


def test_logic_power_reads_each_cell_by_its_total():
    report = POWER_CASE.read_text()
    head, _, tail = report.partition("gated cells")
    # swap the internal and total columns of the gated cells
    rows = []
    for line in tail.splitlines():
        words = line.split()
        rows.append(" ".join([words[3], words[1], words[2], words[0], words[4]]) if len(words) == 5 else line)
    swapped = head + "gated cells" + "\n".join(rows)
    assert bench.logic_power(swapped) != pytest.approx(bench.logic_power(report), rel=1e-6)


def test_wake_deck_starts_at_the_first_fallback_limit_at_trtol_7():
    deck = (bench.ROOT / "benches/wake.sp").read_text()
    assert f"tran 2n 90u {bench.RETRY_LIMITS[0]}\n" in deck
    assert "set xtrtol=7\n" in deck
