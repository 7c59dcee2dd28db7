"""Tests of the command benches' own measurements"""

import numpy as np
import pytest

from tvfc import bench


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


def test_run_length_covers_nine_periods():
    for tth, sel in ((-5.0, False), (25.0, True), (40.0, False)):
        expected = 1e6 * (1.0 if sel else float(bench.network.frequency_ratio(tth)))
        assert bench.run_length(tth, sel) - bench.SETTLE > 9 / expected


def test_start_time_parameter_is_ten_us():
    assert bench.start_time_parameter() == pytest.approx(10.0)


def test_context_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(bench.SimulationError):
        bench.Context()
