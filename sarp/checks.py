"""Input checks shared by the measurement modules."""

import math

import numpy as np

from sarp import MeasurementError


def vector(values, name, minimum=1):
    """A finite one-dimensional float array of at least `minimum` samples."""
    if values is None:
        raise MeasurementError(f"{name} is missing")
    if np.iscomplexobj(values):
        raise MeasurementError(f"{name} is complex, a real waveform is needed")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not numeric ({error})") from None
    if array.ndim != 1:
        raise MeasurementError(f"{name} must be one-dimensional, has shape {array.shape}")
    if array.size < minimum:
        raise MeasurementError(f"{name} has {array.size} samples, at least {minimum} are needed")
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise MeasurementError(f"{name} is not finite at index {bad[0]}")
    return array


def time_base(values, name="time", minimum=2):
    """A finite, non-decreasing scale that spans a nonzero interval."""
    array = vector(values, name, minimum)
    backwards = np.flatnonzero(np.diff(array) < 0)
    if backwards.size:
        raise MeasurementError(f"{name} runs backwards after index {backwards[0]}")
    if array[-1] <= array[0]:
        raise MeasurementError(f"{name} spans no interval")
    return array


def matching(reference, values, name, reference_name="time"):
    """A finite waveform with exactly as many samples as its scale."""
    array = vector(values, name)
    if array.size != reference.size:
        raise MeasurementError(
            f"{name} has {array.size} samples but {reference_name} has {reference.size}")
    return array


def number(value, name):
    """A finite real number."""
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(result):
        raise MeasurementError(f"{name} is not finite: {value!r}")
    return result


def span_mean(time, wave, start, stop):
    """Time-weighted mean of a sampled wave over [start, stop] inside its record."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(points, time, wave), points) / (stop - start))
