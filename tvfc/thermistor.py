"""NTC thermistor in Steinhart-Hart form"""

import numpy as np

# Vishay NTCLE100E3103: R25 = 10 kOhm, B25/85 = 3977 K material.
# Coefficients from Vishay, "NTC Thermistors, Radial Leaded Standard Precision"
# (NTCLE100E3 series), section "Formulas", for that material.
R25 = 10.0e3
KELVIN = 273.15
A, B, C, D = -14.6337, 4791.842, -115334.0, -3.730535e6
A1, B1, C1, D1 = 3.354016e-3, 2.569850e-4, 2.620131e-6, 6.383091e-8


def resistance(celsius):
    """Thermistor resistance in ohms at a temperature in C."""
    kelvin = np.asarray(celsius, dtype=float) + KELVIN
    if np.any(kelvin <= 0):
        raise ValueError("temperature below absolute zero")
    return R25 * np.exp(A + B / kelvin + C / kelvin**2 + D / kelvin**3)


def temperature(ohms):
    """Temperature in C from a resistance, by the Steinhart-Hart equation."""
    ohms = np.asarray(ohms, dtype=float)
    if np.any(~np.isfinite(ohms)) or np.any(ohms <= 0):
        raise ValueError("thermistor resistance must be positive and finite")
    x = np.log(ohms / R25)
    return 1.0 / (A1 + B1 * x + C1 * x**2 + D1 * x**3) - KELVIN

