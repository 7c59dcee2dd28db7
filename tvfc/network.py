"""Board network, transfer and its inversion"""

import numpy as np

from . import thermistor

RF = 43.2e3
RCAL = 10.78e3
RREF = 10.0e3
VIN = 0.650
CLOCK_HZ = 32.0e6
PERIODS = 8
TARGET_COUNT = 512
COUNT_FULL_SCALE = 2047

# the data sheet's curve covers -40 to 150 C
CURVE_COLD = -40.0
CURVE_HOT = 150.0


def rcal_for_inflection(celsius=17.5, step=0.01):
    """Rcal that puts the inflection of Vout(T) at the given temperature: 2 R'^2 / R'' - R."""
    r0 = thermistor.resistance(celsius)
    up = thermistor.resistance(celsius + step)
    down = thermistor.resistance(celsius - step)
    first = (up - down) / (2 * step)
    second = (up - 2 * r0 + down) / step**2
    return float(2 * first**2 / second - r0)


def gain(rt, rf=RF, rcal=RCAL):
    """Non-inverting gain of the linearizing amplifier, Vout / Vin."""
    return 1.0 + rf / (np.asarray(rt, dtype=float) + rcal)


def frequency_ratio(celsius, rf=RF, rcal=RCAL, rref=RREF):
    """f(T) / f(reference) of an ideal converter."""
    return gain(thermistor.resistance(celsius), rf, rcal) / gain(rref, rf, rcal)


def reference_frequency(ref_count, clock_hz=CLOCK_HZ, periods=PERIODS):
    """Reference frequency from the held count of clock half-cycles over eight periods."""
    count = np.asarray(ref_count, dtype=float)
    if not np.all(np.isfinite(count)) or np.any(count <= 0):
        raise ValueError("reference count must be positive and finite")
    if np.any(count >= COUNT_FULL_SCALE):
        raise ValueError(f"reference count at full scale ({COUNT_FULL_SCALE}): the oscillator stopped or ran too slow")
    return periods * 2 * clock_hz / count


def resistance_from_frequency(frequency, reference, rf=RF, rcal=RCAL, rref=RREF):
    """Thermistor resistance from the output frequency and the reference frequency."""
    frequency = np.asarray(frequency, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if not np.all(np.isfinite(frequency)):
        raise ValueError("frequency is not finite")
    if not np.all(np.isfinite(reference)) or np.any(reference <= 0):
        raise ValueError("reference frequency must be positive and finite")
    ratio = frequency / reference
    g = ratio * gain(rref, rf, rcal)
    if np.any(g <= 1):
        raise ValueError("frequency ratio below the network's range")
    ohms = rf / (g - 1.0) - rcal
    low, high = thermistor.resistance(CURVE_HOT), thermistor.resistance(CURVE_COLD)
    if np.any(ohms < low) or np.any(ohms > high):
        raise ValueError(f"thermistor resistance outside the data sheet's curve ({low:.0f} to {high:.0f} Ohm, "
                         f"{CURVE_COLD:g} to {CURVE_HOT:g} C): open or shorted thermistor?")
    return ohms


def invert(frequency, ref_count=None, reference=None, **network):
    """Thermistor temperature in C from the output frequency and the held reference count."""
    if reference is None:
        if ref_count is None:
            raise ValueError("give ref_count or reference")
        reference = reference_frequency(ref_count)
    return thermistor.temperature(resistance_from_frequency(frequency, reference, **network))
