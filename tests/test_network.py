"""Board network and inversion tests"""

import numpy as np
import pytest

from tvfc import network, search, thermistor


def test_rcal_by_inflection_rule():
    assert network.rcal_for_inflection(17.5) == pytest.approx(10.78e3, rel=1e-3)
    assert network.RCAL == pytest.approx(10.78e3, rel=1e-3)


def test_rcal_puts_inflection_at_17c5():
    # check that the gain's curvature changes sign across 17.5 C
    rcal = network.rcal_for_inflection(17.5)
    celsius = np.array([16.5, 17.0, 17.5, 18.0, 18.5])
    curve = network.gain(thermistor.resistance(celsius), rcal=rcal)
    below = curve[0] - 2 * curve[1] + curve[2]
    above = curve[2] - 2 * curve[3] + curve[4]
    assert below * above < 0


def test_gain_at_25c():
    assert network.gain(thermistor.resistance(25.0)) == pytest.approx(3.079, abs=5e-4)


def test_frequency_rises_with_temperature():
    assert network.frequency_ratio(25.0) == pytest.approx(1.0, abs=1e-4)
    assert network.frequency_ratio(-20.0) < 1.0 < network.frequency_ratio(85.0)


def test_reference_frequency_from_count():
    assert network.reference_frequency(512) == pytest.approx(1.0e6, rel=1e-12)
    assert network.reference_frequency(search.count_of(1.3e6)) == pytest.approx(1.3e6, rel=1e-12)


def test_resistance_from_ideal_frequency():
    celsius = np.linspace(-20.0, 85.0, 106)
    frequency = 1.0e6 * network.frequency_ratio(celsius)
    ohms = network.resistance_from_frequency(frequency, 1.0e6)
    np.testing.assert_allclose(ohms, thermistor.resistance(celsius), rtol=1e-9)


# The data sheet gives R(T) and its inverse as two fits, which differ by 0.012 C at -20 C.
def test_invert_ideal_frequency():
    celsius = np.linspace(-20.0, 85.0, 1051)
    frequency = network.reference_frequency(512) * network.frequency_ratio(celsius)
    error = network.invert(frequency, ref_count=512) - celsius
    print(f"largest inversion error {np.max(np.abs(error)):.4f} C")
    assert np.max(np.abs(error)) < 0.015


def test_invert_by_count_or_by_reference():
    frequency = 1.0e6 * network.frequency_ratio(60.0)
    by_count = network.invert(frequency, ref_count=512)
    by_reference = network.invert(frequency, reference=1.0e6)
    assert by_count == pytest.approx(by_reference, abs=1e-9)
    assert by_count == pytest.approx(60.0, abs=0.02)


@pytest.mark.parametrize("count", [0, -512, float("nan"), float("inf")])
def test_invalid_count_fails(count):
    with pytest.raises(ValueError):
        network.invert(1.0e6, ref_count=count)


def test_reference_frequency_of_zero_count_fails():
    with pytest.raises(ValueError):
        network.reference_frequency(0)


def test_invert_without_reference_fails():
    with pytest.raises(ValueError):
        network.invert(1.0e6)


@pytest.mark.parametrize("frequency", [0.0, -1.0e6, 5.0e6])
def test_frequency_out_of_range_fails(frequency):
    with pytest.raises(ValueError):
        network.invert(frequency, ref_count=512)


# Read-back of bad input

@pytest.mark.parametrize("celsius", [-39.9, 149.9])
def test_invert_inside_curve(celsius):
    frequency = 1.0e6 * network.frequency_ratio(celsius)
    assert network.invert(frequency, reference=1.0e6) == pytest.approx(celsius, abs=0.05)


@pytest.mark.parametrize("celsius", [-40.1, 150.1])
def test_invert_outside_curve_fails(celsius):
    frequency = 1.0e6 * network.frequency_ratio(celsius)
    with pytest.raises(ValueError, match="curve"):
        network.invert(frequency, reference=1.0e6)


@pytest.mark.parametrize("ohms", [1e9, 0.0, 17.0])
def test_open_or_shorted_thermistor_fails(ohms):
    # an open thermistor leaves the amplifier at unity gain; a short leaves Rcal alone
    frequency = 1.0e6 * network.gain(ohms) / network.gain(network.RREF)
    with pytest.raises(ValueError, match="open or shorted"):
        network.invert(frequency, ref_count=512)


@pytest.mark.parametrize("count", [1, 2046])
def test_count_inside_range(count):
    assert network.reference_frequency(count) == pytest.approx(8 * 64e6 / count)


@pytest.mark.parametrize("count", [0, 2047, 2048])
def test_count_at_zero_or_full_scale_fails(count):
    with pytest.raises(ValueError):
        network.invert(1.0e6, ref_count=count)


def test_nan_frequency_is_not_finite():
    with pytest.raises(ValueError, match="frequency is not finite"):
        network.invert(float("nan"), ref_count=512)
