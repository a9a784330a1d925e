"""Checked analysis inputs."""

import math


class AnalysisError(ValueError):
    """An input that the hand analysis refuses."""


# Plausible ranges in SI units, lowest and highest
RANGES = {
    "capacitance": (0.0, 1e-9, "F"),
    "motional capacitance": (1e-18, 1e-12, "F"),
    "conductance": (0.0, 1e-2, "S"),
    "susceptance": (-1e-2, 1e-2, "S"),
    "angular frequency": (1e3, 1e10, "rad/s"),
    "frequency": (1.0, 1e10, "Hz"),
    "resistance": (1.0, 1e9, "Ohm"),
    "reactance": (-1e9, 1e9, "Ohm"),
    "voltage": (0.0, 10.0, "V"),
    "current": (0.0, 1e-3, "A"),
    "power": (0.0, 1.0, "W"),
    "fraction": (0.0, 1.0, ""),
    "ratio": (1.0, 1e3, ""),
    "quality factor": (1.0, 1e8, ""),
}


def check(name, value, quantity, positive=False):
    """Return value as a float, or refuse it with a message that names it.

    A value outside the range of its quantity is taken as a wrong unit, for
    instance a capacitance in pF or a current in nA passed as a number of
    farads or amperes.
    """
    low, high, unit = RANGES[quantity]
    suffix = f" {unit}" if unit else ""
    if isinstance(value, bool):
        raise AnalysisError(f"{name} {value!r} is not a number")
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise AnalysisError(f"{name} {value!r} is not a number") from error
    if not math.isfinite(number):
        raise AnalysisError(f"{name} is {number!r}, not a finite {quantity}")
    if positive and number <= 0:
        raise AnalysisError(f"{name} {number!r}{suffix} must be above zero")
    if number < low:
        raise AnalysisError(f"{name} {number!r}{suffix} is below {low!r}{suffix}")
    if number > high:
        raise AnalysisError(
            f"{name} {number!r}{suffix} is above {high!r}{suffix}; "
            f"give the {quantity} in {unit or 'a plain number'}")
    return number
