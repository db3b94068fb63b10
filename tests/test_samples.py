"""Tests of edge times and held samples."""

import numpy as np
import pytest

from sarp import MeasurementError
from sarp.samples import edges, held_samples, sample_at

PERIOD = 20e-9


def clock(time, high_from, high_to, period=PERIOD, level=1.2):
    """Square wave high over [high_from, high_to) of every period, with 0.2 ns edges."""
    phase = np.mod(time, period)
    rise = np.clip((phase - high_from) / 0.2e-9, 0.0, 1.0)
    fall = np.clip((phase - high_to) / 0.2e-9, 0.0, 1.0)
    return level * (rise - fall)


def test_edges_rising_and_falling():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    wave = np.array([0.0, 0.2, 1.0, 1.0, 0.4, 0.0])
    assert edges(time, wave, 0.6) == pytest.approx([1.5])
    assert edges(time, wave, 0.6, rising=False) == pytest.approx([3.0 + 0.4 / 0.6])


def test_edges_on_sine():
    time = np.linspace(0.0, 2e-6, 20001)
    wave = np.sin(2 * np.pi * 1e6 * time + 0.3)
    rising = edges(time, wave, 0.0)
    falling = edges(time, wave, 0.0, rising=False)
    shift = 0.3 / (2 * np.pi) * 1e-6
    assert rising == pytest.approx(np.array([1.0, 2.0]) * 1e-6 - shift, abs=1e-12)
    assert falling == pytest.approx(np.array([0.5, 1.5]) * 1e-6 - shift, abs=1e-12)


def test_edge_touching_threshold_counts_once():
    time = np.arange(6.0)
    wave = np.array([0.0, 0.5, 0.5, 1.0, 1.0, 1.0])
    assert edges(time, wave, 0.5) == pytest.approx([1.0])


def test_no_edge_raises():
    time = np.arange(5.0)
    with pytest.raises(MeasurementError, match="never rises"):
        edges(time, np.full(5, 1.0), 0.5)
    with pytest.raises(MeasurementError, match="never falls"):
        edges(time, np.linspace(0.0, 1.0, 5), 0.5, rising=False)


def test_edges_rejects_bad_input():
    with pytest.raises(MeasurementError):
        edges([], [], 0.5)
    with pytest.raises(MeasurementError):
        edges(np.arange(4.0), np.arange(3.0), 0.5)
    with pytest.raises(MeasurementError):
        edges(np.array([0.0, 2.0, 1.0]), np.arange(3.0), 0.5)
    with pytest.raises(MeasurementError):
        edges(np.arange(3.0), np.array([0.0, np.nan, 1.0]), 0.5)


def test_sample_at_interpolates():
    time = np.array([0.0, 1.0, 3.0])
    wave = np.array([0.0, 2.0, -2.0])
    assert sample_at(time, wave, [0.5, 2.0, 3.0]) == pytest.approx([1.0, 0.0, -2.0])
    assert sample_at(time, wave, 0.25) == pytest.approx([0.5])


@pytest.mark.parametrize("instant", [-0.1, 3.01])
def test_sample_outside_record_raises(instant):
    with pytest.raises(MeasurementError, match="outside the record"):
        sample_at(np.array([0.0, 1.0, 3.0]), np.zeros(3), [1.0, instant])


def test_held_samples_read_after_each_rising_edge():
    time = np.linspace(0.0, 4 * PERIOD, 8001)
    hold = clock(time, 10e-9, 19e-9)
    vdiff = 1e3 * time
    held = held_samples(time, vdiff, hold, 0.6, delay=5e-9)

    # Edges cross 0.6 V halfway up the 0.2 ns ramp
    rises = np.arange(4) * PERIOD + 10.1e-9
    assert held == pytest.approx(1e3 * (rises + 5e-9), rel=1e-9)


def test_held_samples_window_mean():
    time = np.linspace(0.0, 4 * PERIOD, 8001)
    hold = clock(time, 10e-9, 19e-9)
    vdiff = np.sin(2 * np.pi * time / 2e-9) + 1e6 * time
    held = held_samples(time, vdiff, hold, 0.6, delay=4e-9, window=4e-9)

    # Two whole periods of the sine average out, the ramp gives its midpoint
    rises = np.arange(4) * PERIOD + 10.1e-9
    assert held == pytest.approx(1e6 * (rises + 6e-9), abs=2e-5)


def test_held_read_past_falling_edge_raises():
    time = np.linspace(0.0, 4 * PERIOD, 8001)
    hold = clock(time, 10e-9, 19e-9)
    with pytest.raises(MeasurementError, match="hold falls"):
        held_samples(time, time, hold, 0.6, delay=9.5e-9)
    with pytest.raises(MeasurementError, match="hold falls"):
        held_samples(time, time, hold, 0.6, delay=5e-9, window=4.5e-9)


def test_held_read_past_record_end_raises():
    time = np.linspace(0.0, 3.6 * PERIOD, 7201)
    hold = clock(time, 10e-9, 19e-9)
    with pytest.raises(MeasurementError, match="record ends"):
        held_samples(time, time, hold, 0.6, delay=5e-9)


def test_held_last_phase_open_at_record_end():
    time = np.linspace(0.0, 3.9 * PERIOD, 7801)
    hold = clock(time, 10e-9, 19e-9)
    held = held_samples(time, 2.0 * time, hold, 0.6, delay=5e-9)
    assert held.size == 4
    assert held[-1] == pytest.approx(2.0 * (3 * PERIOD + 15.1e-9), rel=1e-9)


@pytest.mark.parametrize("delay, window", [(-1e-9, None), (1e-9, 0.0), (1e-9, -1e-9)])
def test_held_rejects_bad_timing(delay, window):
    time = np.linspace(0.0, 4 * PERIOD, 8001)
    with pytest.raises(MeasurementError):
        held_samples(time, time, clock(time, 10e-9, 19e-9), 0.6, delay=delay, window=window)


def test_held_without_hold_edge_raises():
    time = np.linspace(0.0, 1e-7, 101)
    with pytest.raises(MeasurementError, match="never rises"):
        held_samples(time, time, np.zeros(101), 0.6, delay=1e-9)


def step_input(time, at, edge=100e-12):
    """0.5 V until at, then 1.5 V after a linear edge."""
    return 0.5 + np.clip((time - at) / edge, 0.0, 1.0)


@pytest.mark.parametrize("step", [2e-9, 17e-9, 24.5e-9])
def test_held_input_still_outside_the_reads(step):
    # Reads run from 14.1 to 15.1 ns of each period
    time = np.linspace(0.0, 2 * PERIOD, 40001)
    hold = clock(time, 10e-9, 19e-9)
    held = held_samples(time, time, hold, 0.6, delay=4e-9, window=1e-9, still=[step_input(time, step)])
    assert held.size == 2


@pytest.mark.parametrize("step", [14.5e-9, 14.05e-9, 35.0e-9])
def test_held_input_moving_in_a_read_fails(step):
    time = np.linspace(0.0, 2 * PERIOD, 40001)
    hold = clock(time, 10e-9, 19e-9)
    still = [np.full_like(time, 0.5), step_input(time, step)]
    with pytest.raises(MeasurementError, match="moves"):
        held_samples(time, time, hold, 0.6, delay=4e-9, window=1e-9, still=still)


def test_held_input_drift_below_tolerance_passes():
    time = np.linspace(0.0, 2 * PERIOD, 40001)
    hold = clock(time, 10e-9, 19e-9)
    drift = 0.5 + 0.4e-6 * time / 1e-9
    assert held_samples(time, time, hold, 0.6, delay=4e-9, window=1e-9, still=[drift]).size == 2
    with pytest.raises(MeasurementError, match="moves"):
        held_samples(time, time, hold, 0.6, delay=4e-9, window=1e-9, still=[drift * 10])
