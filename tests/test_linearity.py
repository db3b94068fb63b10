"""Tests of the straight-line fit."""

import numpy as np
import pytest

from sarp import MeasurementError
from sarp.linearity import line_fit

X = np.linspace(-1.0, 1.0, 21)


def bump_residual(x, index, size):
    """Residual left at a single bumped point once the line has absorbed its share."""
    centred = x - x.mean()
    leverage = 1.0 / x.size + centred[index] ** 2 / np.sum(centred ** 2)
    return size * (1.0 - leverage)


def test_exact_line():
    fit = line_fit(X, 0.93 * X + 0.02)
    assert fit.gain == pytest.approx(0.93, rel=1e-12)
    assert fit.offset == pytest.approx(0.02, rel=1e-12)
    assert np.max(np.abs(fit.residuals)) < 1e-12


@pytest.mark.parametrize("up, down", [((4, 400e-6), (15, -300e-6)), ((4, 300e-6), (15, -400e-6))])
def test_worst_residual_value_and_sign(up, down):
    y = 0.93 * X + 0.02
    y[up[0]] += up[1]
    y[down[0]] += down[1]
    fit = line_fit(X, y)

    bigger = up if abs(up[1]) > abs(down[1]) else down
    other = down if bigger is up else up
    centred = X - X.mean()
    cross = (1.0 / X.size + centred[up[0]] * centred[down[0]] / np.sum(centred ** 2))
    expected = bump_residual(X, bigger[0], bigger[1]) - cross * other[1]

    assert fit.worst_index == bigger[0]
    assert fit.worst_residual == pytest.approx(expected, rel=1e-9)
    assert np.sign(fit.worst_residual) == np.sign(bigger[1])


def test_single_bump_at_end():
    y = -0.5 * X + 1.0
    y[-1] -= 1e-3
    fit = line_fit(X, y)
    assert fit.worst_index == X.size - 1
    assert fit.worst_residual == pytest.approx(bump_residual(X, X.size - 1, -1e-3), rel=1e-9)


def test_large_offset_keeps_precision():
    x = 1e6 + np.arange(10.0)
    y = 2.0 * np.arange(10.0)
    y[3] += 1e-6
    fit = line_fit(x, y)
    assert fit.worst_index == 3
    assert fit.worst_residual == pytest.approx(bump_residual(x, 3, 1e-6), rel=1e-6)


@pytest.mark.parametrize("x, y", [
    ([], []),
    ([0.5], [1.0]),
    ([0.0, 1.0], [0.0, 1.0]),
    ([1.0, 1.0, 1.0], [0.0, 1.0, 2.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 2.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
])
def test_undecidable_fits_raise(x, y):
    with pytest.raises(MeasurementError):
        line_fit(x, y)
