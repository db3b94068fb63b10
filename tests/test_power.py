"""Tests of the average supply power."""

import pathlib

import numpy as np
import pytest

from sarp import MeasurementError
from sarp.power import average_power
from sarp.rawfile import read_raw

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_delivering_supply_is_positive():
    time = np.linspace(0.0, 1e-6, 1001)
    current = -100e-6 * (1.0 + np.sin(2 * np.pi * 5e6 * time))
    assert average_power(time, current, 1.2, 0.0, 1e-6) == pytest.approx(120e-6, rel=1e-6)


def test_absorbing_supply_is_negative():
    time = np.linspace(0.0, 1e-6, 11)
    assert average_power(time, np.full(11, 50e-6), 1.2, 0.2e-6, 0.7e-6) == pytest.approx(-60e-6)


def test_partial_span_and_uneven_steps():
    time = np.array([0.0, 1.0, 1.5, 4.0, 6.0])
    current = -np.array([0.0, 2.0, 3.0, 8.0, 12.0])
    # Current runs -2t, so the mean over [0.5, 5] is 2 * 2.75
    assert average_power(time, current, 1.0, 0.5, 5.0) == pytest.approx(5.5)


def test_supply_waveform():
    time = np.linspace(0.0, 1.0, 101)
    supply = 1.0 + time
    assert average_power(time, np.full(101, -2.0), supply, 0.0, 1.0) == pytest.approx(3.0)


def test_ngspice_rc_step():
    data = read_raw(CASES / "rc_step.raw", ["i(v1)"])

    # The 1 V source charges 1 nF through 1 kOhm from the step at 1 us
    energy = 1e-9 * (1.0 - np.exp(-7.0))
    assert average_power(data["time"], data["i(v1)"], 1.0, 1e-6, 8e-6) == pytest.approx(energy / 7e-6, rel=0.01)


@pytest.mark.parametrize("t_start, t_stop", [(-1e-9, 0.5e-6), (0.5e-6, 1.1e-6), (0.5e-6, 0.5e-6), (0.6e-6, 0.5e-6)])
def test_span_outside_record_raises(t_start, t_stop):
    time = np.linspace(0.0, 1e-6, 11)
    with pytest.raises(MeasurementError):
        average_power(time, np.zeros(11), 1.2, t_start, t_stop)


@pytest.mark.parametrize("time, current, vdd", [
    ([], [], 1.2),
    ([0.0, 1.0, 2.0], [0.0, 1.0], 1.2),
    ([0.0, 1.0, 2.0], [0.0, np.inf, 1.0], 1.2),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 1.0], np.nan),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 1.0], [1.2, 1.2]),
])
def test_bad_input_raises(time, current, vdd):
    with pytest.raises(MeasurementError):
        average_power(time, current, vdd, 0.0, 1.0)
