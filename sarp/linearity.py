"""Best straight line through a transfer curve."""

from dataclasses import dataclass

import numpy as np

from sarp import MeasurementError, checks


@dataclass(frozen=True)
class LineFit:
    """Least-squares line and the deviations from it."""

    gain: float
    offset: float
    residuals: np.ndarray
    worst_residual: float
    worst_index: int


def line_fit(x, y):
    """Least-squares straight line y = gain*x + offset and its worst signed residual."""
    x = checks.vector(x, "x", 3)
    y = checks.vector(y, "y", 3)
    if x.size != y.size:
        raise MeasurementError(f"x has {x.size} points but y has {y.size}")

    # Centred sums keep the fit well conditioned for large offsets
    x_mean, y_mean = x.mean(), y.mean()
    spread = np.sum((x - x_mean) ** 2)
    if spread == 0.0:
        raise MeasurementError("every x is the same, the line is undefined")
    gain = float(np.sum((x - x_mean) * (y - y_mean)) / spread)
    offset = float(y_mean - gain * x_mean)

    residuals = (y - y_mean) - gain * (x - x_mean)
    worst = int(np.argmax(np.abs(residuals)))
    return LineFit(gain, offset, residuals, float(residuals[worst]), worst)
