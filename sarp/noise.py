"""Integrated noise from an ngspice noise spectrum."""

import math

import numpy as np

from sarp import MeasurementError, checks

# ngspice rounds the last point of a log sweep, so the span ends get this much slack
END_SLACK = 1e-9


def integrate(frequency, density, f_low, f_high):
    """Rms over [f_low, f_high] of a density in V/sqrt(Hz), trapezoidal on its square."""
    frequency = checks.vector(frequency, "frequency", 2)
    density = checks.matching(frequency, density, "density", "frequency")
    if np.any(np.diff(frequency) <= 0.0):
        raise MeasurementError("frequency must rise strictly")
    if np.any(density < 0.0):
        raise MeasurementError("density is negative, not a noise density")
    f_low = checks.number(f_low, "f_low")
    f_high = checks.number(f_high, "f_high")
    if not f_low < f_high:
        raise MeasurementError(f"f_low {f_low:g} Hz must lie below f_high {f_high:g} Hz")

    first, last = frequency[0], frequency[-1]
    if f_low < first * (1.0 - END_SLACK):
        raise MeasurementError(f"spectrum starts at {first:g} Hz, above f_low {f_low:g} Hz")
    if f_high > last * (1.0 + END_SLACK):
        raise MeasurementError(f"spectrum ends at {last:g} Hz, below f_high {f_high:g} Hz")
    f_low, f_high = max(f_low, first), min(f_high, last)

    inside = (frequency > f_low) & (frequency < f_high)
    points = np.concatenate(([f_low], frequency[inside], [f_high]))
    power = np.interp(points, frequency, density ** 2)
    return math.sqrt(float(np.trapezoid(power, points)))
