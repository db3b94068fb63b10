"""Tests of noise integration on one-pole spectra."""

import math
import pathlib

import numpy as np
import pytest

from sarp import MeasurementError
from sarp.noise import integrate
from sarp.rawfile import read_raw

CASES = pathlib.Path(__file__).resolve().parent / "cases"
BOLTZMANN = 1.380649e-23
KELVIN = 300.15
R = 1e3
C = 1e-9
POLE = 1.0 / (2 * math.pi * R * C)
KTC = math.sqrt(BOLTZMANN * KELVIN / C)


def one_pole(frequency):
    return np.sqrt(4 * BOLTZMANN * KELVIN * R / (1 + (frequency / POLE) ** 2))


def expected(f_low, f_high):
    """kT/C share of a one-pole spectrum between two frequencies."""
    return KTC * math.sqrt(2 / math.pi * (math.atan(f_high / POLE) - math.atan(f_low / POLE)))


def test_one_pole_spectrum():
    frequency = np.logspace(0, 10, 1001)
    density = one_pole(frequency)
    high = integrate(frequency, density, 1.0, 100 * POLE)
    low = integrate(frequency, density, 1.0, 10 * POLE)

    assert high == pytest.approx(KTC * math.sqrt(2 / math.pi * math.atan(100)), rel=0.005)
    assert low == pytest.approx(KTC * math.sqrt(2 / math.pi * math.atan(10)), rel=0.005)
    assert low < 0.985 * high


def test_span_ends_are_interpolated():
    frequency = np.array([0.0, 10.0, 20.0])
    density = np.full(3, 2.0)
    assert integrate(frequency, density, 2.5, 13.5) == pytest.approx(math.sqrt(4.0 * 11.0))

    ramp = np.sqrt(np.array([0.0, 10.0, 20.0]))
    assert integrate(frequency, ramp, 5.0, 15.0) == pytest.approx(math.sqrt(100.0))


def test_ngspice_rc_noise():
    spectrum = read_raw(CASES / "rc_noise.raw", ["onoise_spectrum"])
    frequency, density = spectrum["frequency"], spectrum["onoise_spectrum"]
    assert integrate(frequency, density, 10.0, 100 * POLE) == pytest.approx(expected(10.0, 100 * POLE), rel=0.005)
    assert integrate(frequency, density, 10.0, 10 * POLE) == pytest.approx(expected(10.0, 10 * POLE), rel=0.005)

    # ngspice's own total covers the whole sweep
    total = read_raw(CASES / "rc_noise.raw", ["onoise_total"], plot="integrated")["onoise_total"][0]
    assert integrate(frequency, density, 10.0, 1e9) == pytest.approx(total, rel=0.005)


@pytest.mark.parametrize("f_low, f_high", [(0.5, 1e5), (10.0, 2e10), (1e5, 1e5), (1e6, 1e5)])
def test_span_outside_record_raises(f_low, f_high):
    frequency = np.logspace(0, 10, 101)
    with pytest.raises(MeasurementError):
        integrate(frequency, one_pole(frequency), f_low, f_high)


@pytest.mark.parametrize("frequency, density", [
    ([], []),
    ([1.0], [1e-9]),
    ([1.0, 2.0, 3.0], [1e-9, np.nan, 1e-9]),
    ([1.0, 3.0, 2.0], [1e-9, 1e-9, 1e-9]),
    ([1.0, 2.0, 3.0], [1e-9, -1e-9, 1e-9]),
    ([1.0, 2.0, 3.0], [1e-9, 1e-9]),
])
def test_bad_spectra_raise(frequency, density):
    with pytest.raises(MeasurementError):
        integrate(frequency, density, 1.0, 2.0)
