"""Physical constants and the number tests that every module shares."""

import math
import numbers

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15


def real_number(value):
    return not isinstance(value, bool) and isinstance(value, numbers.Real) and math.isfinite(value)


def positive_number(value):
    return real_number(value) and value > 0


def thermal_voltage(temp):
    """kT/q in volts at temp in degrees Celsius."""
    return BOLTZMANN * (temp + ZERO_CELSIUS) / CHARGE
