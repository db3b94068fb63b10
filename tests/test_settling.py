"""Tests of the settling error and start-up count."""

import numpy as np
import pytest

from sarp import MeasurementError
from sarp.settling import settling_error, startup_cycles, track_error


def test_settling_error_is_signed():
    values = np.array([0.0, 0.9999, 1.0002, 1.0])
    assert settling_error(values, 1, 3) == pytest.approx(-1e-4)
    assert settling_error(values, 2, 3) == pytest.approx(2e-4)
    assert settling_error(values, 2, -1) == pytest.approx(2e-4)


@pytest.mark.parametrize("step, reference", [(4, 0), (0, 4), (-5, 0), (1.5, 0)])
def test_settling_index_out_of_range_raises(step, reference):
    with pytest.raises(MeasurementError):
        settling_error([0.0, 1.0, 2.0, 3.0], step, reference)


def test_settling_rejects_bad_values():
    with pytest.raises(MeasurementError):
        settling_error([], 0, 0)
    with pytest.raises(MeasurementError):
        settling_error([0.0, np.nan, 1.0], 0, 2)


@pytest.mark.parametrize("values, expected", [
    ([0.3, 0.8, 0.9995, 1.0008, 1.0002, 1.0, 1.0, 1.0], 2),
    ([1.7, 1.2, 0.9995, 0.9989, 1.0002, 1.0, 1.0, 1.0], 4),
    ([1.0, 1.5, 1.0, 1.0, 1.0, 1.0], 2),
    ([1.0, 1.0, 1.0005, 0.9995, 1.0], 0),
])
def test_startup_counts_leading_samples(values, expected):
    assert startup_cycles(values, 1e-3) == expected


def test_startup_returns_from_both_sides():
    below = [0.0, 0.9992, 1.0, 1.0, 1.0]
    above = [2.0, 1.0011, 1.0, 1.0, 1.0]
    assert startup_cycles(below, 1e-3) == 1
    assert startup_cycles(above, 1e-3) == 2


def test_startup_unsteady_tail_raises():
    with pytest.raises(MeasurementError, match="too short"):
        startup_cycles([0.0, 0.5, 0.9, 0.99, 0.9995, 1.0015], 1e-3)


@pytest.mark.parametrize("values, tolerance", [([1.0, 1.0], 1e-3), ([1.0, 1.0, 1.0], 0.0), ([], 1e-3)])
def test_startup_undecidable_raises(values, tolerance):
    with pytest.raises(MeasurementError):
        startup_cycles(values, tolerance)


def test_track_error_known_answer():
    time = np.linspace(0.0, 10e-9, 101)
    one = np.ones_like(time)
    # settled: top plates at VDD, bottom plates at their sources
    error = track_error(time, 1.2 * one, 1.2 * one, 0.9 * one, 0.3 * one, 0.9 * one, 0.3 * one, [5e-9])
    assert error == pytest.approx([0.0], abs=1e-12)

    # top P 100 uV high, bottom P 40 uV short of its source, bottom N 10 uV past its source
    error = track_error(time, (1.2 + 1e-4) * one, 1.2 * one, (0.9 - 4e-5) * one, (0.3 + 1e-5) * one,
                        0.9 * one, 0.3 * one, [5e-9])
    assert error == pytest.approx([1e-4 + 4e-5 + 1e-5], abs=1e-12)

    # swapped sides give the opposite sign
    error = track_error(time, 1.2 * one, (1.2 + 1e-4) * one, 0.3 * one, 0.9 * one, 0.3 * one, 0.9 * one, [5e-9])
    assert error == pytest.approx([-1e-4], abs=1e-12)


def test_track_error_rejects_short_wave():
    time = np.linspace(0.0, 10e-9, 101)
    with pytest.raises(MeasurementError):
        track_error(time, np.ones(100), np.ones(101), np.ones(101), np.ones(101), np.ones(101),
                    np.ones(101), [5e-9])
