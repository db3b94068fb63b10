"""Reading held values the way the SAR does."""

import numpy as np

from sarp import MeasurementError, checks


def edges(time, wave, threshold, rising=True):
    """Times at which a wave crosses threshold, linearly interpolated."""
    time = checks.time_base(time)
    wave = checks.matching(time, wave, "wave")
    threshold = checks.number(threshold, "threshold")

    before, after = wave[:-1], wave[1:]
    if rising:
        found = (before < threshold) & (after >= threshold)
    else:
        found = (before > threshold) & (after <= threshold)
    index = np.flatnonzero(found)
    if index.size == 0:
        direction = "rises" if rising else "falls"
        raise MeasurementError(f"wave never {direction} through {threshold}")

    start, stop = time[index], time[index + 1]
    low, high = wave[index], wave[index + 1]
    return start + (threshold - low) * (stop - start) / (high - low)


def sample_at(time, wave, instants):
    """Wave linearly interpolated at instants inside the record."""
    time = checks.time_base(time)
    wave = checks.matching(time, wave, "wave")
    instants = checks.vector(np.atleast_1d(instants), "instants")
    outside = np.flatnonzero((instants < time[0]) | (instants > time[-1]))
    if outside.size:
        raise MeasurementError(
            f"instant {instants[outside[0]]:.6g} s lies outside the record "
            f"[{time[0]:.6g}, {time[-1]:.6g}] s")
    return np.interp(instants, time, wave)


def held_samples(time, vdiff, hold, threshold, delay, window=None, still=(), tolerance=1e-6):
    """vdiff at delay after every rising hold edge, or its mean over the window from there.

    Each wave in still (the bench's input sources) must stay within tolerance over every read.
    """
    time = checks.time_base(time)
    vdiff = checks.matching(time, vdiff, "vdiff")
    hold = checks.matching(time, hold, "hold")
    delay = checks.number(delay, "delay")
    if delay < 0.0:
        raise MeasurementError(f"delay must not be negative, is {delay}")
    span = 0.0
    if window is not None:
        span = checks.number(window, "window")
        if span <= 0.0:
            raise MeasurementError(f"window must be positive, is {span}")

    # A hold phase still open at the end of the record ends with the record
    rises = edges(time, hold, threshold, rising=True)
    try:
        falls = edges(time, hold, threshold, rising=False)
    except MeasurementError:
        falls = np.empty(0)
    following = np.searchsorted(falls, rises, side="right")
    ends = np.append(falls, time[-1])[following]

    starts = rises + delay
    for rise, start, end, closed in zip(rises, starts, ends, following < falls.size):
        if start + span > end:
            where = "hold falls" if closed else "the record ends"
            raise MeasurementError(
                f"hold rising at {rise:.6g} s: {where} at {end:.6g} s, "
                f"before the read at {start:.6g} s + {span:.6g} s")

    for wave in still:
        wave = checks.matching(time, wave, "still wave")
        for start in starts:
            inside = (time >= start) & (time <= start + span)
            ends = np.interp([start, start + span], time, wave)
            values = np.concatenate((ends, wave[inside]))
            if values.max() - values.min() > tolerance:
                raise MeasurementError(
                    f"an input moves by {values.max() - values.min():.3g} V during the read "
                    f"at {start:.6g} s, so the held value is not settled")

    if window is None:
        return np.interp(starts, time, vdiff)
    return np.array([checks.span_mean(time, vdiff, start, start + span) for start in starts])
