"""Amplitude of one known tone in a record, for the hold-mode feedthrough."""

import numpy as np

from sarp import MeasurementError, checks


def tone_amplitude(time, wave, frequency):
    """Amplitude of the tone at frequency, fitted with an offset and a linear drift."""
    time = checks.time_base(time)
    wave = checks.matching(time, wave, "wave")
    frequency = checks.number(frequency, "frequency")
    if frequency <= 0.0:
        raise MeasurementError(f"frequency must be positive, is {frequency}")
    if (time[-1] - time[0]) * frequency < 2.0:
        raise MeasurementError("the record holds fewer than two periods of the tone")

    # The leak of a held charge shows as drift, which must not count as feedthrough
    phase = 2 * np.pi * frequency * time
    centred = time - time.mean()
    basis = np.column_stack([np.ones_like(time), centred, np.sin(phase), np.cos(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, wave, rcond=None)
    return float(np.hypot(coefficients[2], coefficients[3]))
