"""Thermistor curve tests"""

import math
import pathlib
import re

import numpy as np
import pytest

from tvfc import thermistor


def test_resistance_at_25c_is_10k():
    assert thermistor.resistance(25.0) == pytest.approx(10.0e3, rel=1e-4)


@pytest.mark.parametrize("celsius, ohms", [(0.0, 32.55e3), (40.0, 5.33e3)])
def test_resistance_on_3977k_curve(celsius, ohms):
    assert thermistor.resistance(celsius) == pytest.approx(ohms, rel=0.005)


def test_b_value_is_3977k():
    # take B25/85 from the curve itself
    ratio = thermistor.resistance(25.0) / thermistor.resistance(85.0)
    b_value = math.log(ratio) / (1 / (25.0 + thermistor.KELVIN) - 1 / (85.0 + thermistor.KELVIN))
    assert b_value == pytest.approx(3977.0, rel=1e-3)


def test_resistance_falls_with_temperature():
    ohms = thermistor.resistance(np.linspace(-20.0, 85.0, 106))
    assert np.all(np.diff(ohms) < 0)


def test_temperature_at_10k_is_25c():
    assert thermistor.temperature(10.0e3) == pytest.approx(25.0, abs=0.01)


# The data sheet gives R(T) and its inverse as two fits, which differ by 0.012 C at -20 C.
def test_temperature_inverts_resistance():
    celsius = np.linspace(-20.0, 85.0, 1051)
    error = thermistor.temperature(thermistor.resistance(celsius)) - celsius
    print(f"largest inversion error {np.max(np.abs(error)):.4f} C")
    assert np.max(np.abs(error)) < 0.015


def board_expression():
    """The thermistor's resistance as benches/board.inc types it, as a Python expression of tth."""
    text = (pathlib.Path(__file__).resolve().parents[1] / "benches/board.inc").read_text()
    found = re.search(r"^\.param rth=\{(.+)\}\s*$", text, re.M)
    assert found, "board.inc has no .param rth={...} line"
    return found.group(1).replace("exp(", "math.exp(")


@pytest.mark.parametrize("celsius", [-20.0, -5.0, 0.0, 25.0, 40.0, 85.0])
def test_board_thermistor_matches_curve(celsius):
    ohms = eval(board_expression(), {"math": math, "tth": celsius})
    assert ohms == pytest.approx(thermistor.resistance(celsius), rel=2e-5)


def test_resistance_below_absolute_zero_fails():
    with pytest.raises(ValueError):
        thermistor.resistance(-300.0)


@pytest.mark.parametrize("ohms", [0.0, -10.0e3, float("nan"), float("inf")])
def test_temperature_of_invalid_resistance_fails(ohms):
    with pytest.raises(ValueError):
        thermistor.temperature(ohms)


def test_temperature_of_text_fails():
    with pytest.raises(ValueError):
        thermistor.temperature("ten k")
