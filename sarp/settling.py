"""Settling and start-up figures from a series of held samples."""

import numpy as np

from sarp import MeasurementError, checks, samples

STEADY_TAIL = 3


def settling_error(values, step_index, reference_index):
    """Signed error values[step_index] - values[reference_index]."""
    values = checks.vector(values, "values")
    for name, index in (("step_index", step_index), ("reference_index", reference_index)):
        if int(checks.number(index, name)) != index or not -values.size <= index < values.size:
            raise MeasurementError(f"{name} {index} is outside the {values.size} values")
    return float(values[int(step_index)] - values[int(reference_index)])


def track_error(time, topp, topn, botp, botn, sourcep, sourcen, instants):
    """Differential charge across the sampling capacitors at each instant, less its ideal value, in volts.

    Settled, each top plate sits at VDD and each bottom plate at its source, so
    (topp - botp) - (topn - botn) equals sourcen - sourcep.
    """
    time = checks.time_base(time)
    waves = [checks.matching(time, wave, name) for wave, name in
             ((topp, "topp"), (topn, "topn"), (botp, "botp"), (botn, "botn"),
              (sourcep, "sourcep"), (sourcen, "sourcen"))]
    topp, topn, botp, botn, sourcep, sourcen = (samples.sample_at(time, wave, instants) for wave in waves)
    return (topp - botp) - (topn - botn) + (sourcep - sourcen)


def startup_cycles(values, tolerance):
    """Leading samples before every later one stays within tolerance of the last."""
    values = checks.vector(values, "values", STEADY_TAIL)
    tolerance = checks.number(tolerance, "tolerance")
    if tolerance <= 0.0:
        raise MeasurementError(f"tolerance must be positive, is {tolerance}")

    tail = values[-STEADY_TAIL:]
    if tail.max() - tail.min() > tolerance:
        raise MeasurementError(
            f"last {STEADY_TAIL} samples spread {tail.max() - tail.min():.3g}, "
            f"more than {tolerance:.3g}, the record is too short to find the steady state")

    outside = np.flatnonzero(np.abs(values - values[-1]) > tolerance)
    return int(outside[-1] + 1) if outside.size else 0
