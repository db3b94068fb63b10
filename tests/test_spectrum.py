"""Tests of SFDR, THD and SNDR on records with known tones."""

import math

import numpy as np
import pytest

from sarp import MeasurementError
from sarp.spectrum import coherent_bin, sfdr, sndr, thd


def record(n, tones, offset=0.0):
    """Sum of (bin, amplitude in dBc, phase) tones over n samples."""
    k = np.arange(n)
    wave = np.full(n, offset)
    for location, level_db, phase in tones:
        wave += 10 ** (level_db / 20) * np.cos(2 * np.pi * location * k / n + phase)
    return wave


# Coherent records: 128 samples, fundamental at bin 63
@pytest.mark.parametrize("spur, other", [(21, 40), (40, 21), (5, 60), (60, 5)])
def test_coherent_sfdr_picks_the_larger_spur(spur, other):
    wave = record(128, [(63, 0.0, 0.3), (spur, -70.0, 1.1), (other, -80.0, 2.0)], offset=0.4)
    result = sfdr(wave)
    assert result.sfdr_db == pytest.approx(70.0, abs=0.2)
    assert result.fundamental_bin == 63
    assert result.spur_bin == spur
    assert result.fundamental_amplitude == pytest.approx(1.0, rel=1e-9)
    assert result.spur_amplitude == pytest.approx(10 ** (-70 / 20), rel=1e-6)


def test_coherent_fundamental_below_spur_bin():
    wave = record(128, [(9, 0.0, 0.0), (47, -70.0, 0.5), (30, -80.0, 0.0)])
    result = sfdr(wave)
    assert (result.fundamental_bin, result.spur_bin) == (9, 47)
    assert result.sfdr_db == pytest.approx(70.0, abs=0.2)


def test_coherent_harmonic_order():
    # 3 x 63 = 189 folds to 128 - (189 - 128) = 67, seen at bin 61
    wave = record(128, [(63, 0.0, 0.0), (61, -72.0, 0.0), (21, -80.0, 0.0)])
    result = sfdr(wave)
    assert result.spur_bin == 61
    assert result.harmonic == 3
    assert result.sfdr_db == pytest.approx(72.0, abs=0.2)


def test_coherent_non_harmonic_spur():
    result = sfdr(record(128, [(63, 0.0, 0.0), (21, -70.0, 0.0)]))
    assert result.harmonic is None


@pytest.mark.parametrize("spur, other", [(211.8, 300.2), (300.2, 211.8), (40.6, 451.3)])
def test_windowed_sfdr(spur, other):
    wave = record(1000, [(123.37, 0.0, 0.7), (spur, -70.0, 0.2), (other, -80.0, 1.9)], offset=-0.3)
    result = sfdr(wave, coherent=False)
    assert result.sfdr_db == pytest.approx(70.0, abs=1.0)
    assert result.fundamental_bin == 123
    assert result.spur_bin == round(spur)
    assert result.fundamental_amplitude == pytest.approx(1.0, rel=0.01)
    assert not result.coherent


def test_windowed_harmonic_order():
    # 2 x 123.37 = 246.74
    wave = record(1000, [(123.37, 0.0, 0.0), (246.74, -68.0, 0.4), (400.5, -75.0, 0.0)])
    result = sfdr(wave, coherent=False)
    assert result.spur_bin == 247
    assert result.harmonic == 2
    assert result.sfdr_db == pytest.approx(68.0, abs=1.0)


def test_windowed_leakage_is_not_a_spur():
    wave = record(1000, [(123.37, 0.0, 0.0), (400.5, -90.0, 0.0)])
    result = sfdr(wave, coherent=False)
    assert result.spur_bin == 400 or result.spur_bin == 401
    assert result.sfdr_db == pytest.approx(90.0, abs=1.0)


def test_windowed_spur_ranked_by_lobe_power():
    # Halfway between bins the peak bin loses about 0.8 dB, the lobe sum does not
    wave = record(1000, [(123.37, 0.0, 0.0), (300.5, -70.0, 0.0), (211.0, -70.5, 0.0)])
    result = sfdr(wave, coherent=False)
    assert result.spur_bin in (300, 301)
    assert result.sfdr_db == pytest.approx(70.0, abs=0.05)


def test_rectangular_window_on_leaky_record_is_visible():
    wave = record(1000, [(123.37, 0.0, 0.0), (400.5, -70.0, 0.0)])
    assert sfdr(wave).sfdr_db < 40.0


def test_thd_sums_harmonics():
    wave = record(128, [(63, 0.0, 0.0), (2, -70.0, 0.0), (61, -76.0, 0.0), (21, -60.0, 0.0)])
    expected = 10 * math.log10(10 ** -7.0 + 10 ** -7.6)
    assert thd(wave) == pytest.approx(expected, abs=0.05)


def test_sndr_counts_every_bin():
    wave = record(128, [(63, 0.0, 0.0), (2, -70.0, 0.0), (21, -66.0, 0.0)])
    expected = -10 * math.log10(10 ** -7.0 + 10 ** -6.6)
    assert sndr(wave) == pytest.approx(expected, abs=0.05)


def test_windowed_sndr_and_thd():
    wave = record(1000, [(123.37, 0.0, 0.0), (246.74, -70.0, 0.0), (333.3, -70.0, 0.0)])
    assert thd(wave, coherent=False) == pytest.approx(-70.0, abs=1.0)
    assert sndr(wave, coherent=False) == pytest.approx(-10 * math.log10(2e-7), abs=1.0)


@pytest.mark.parametrize("n, f_in, f_s, expected", [
    (128, 24.6e6, 50e6, 63),
    (128, 25.0e6 - 1.0, 50e6, 63),
    (128, 10e6, 50e6, 25),
    (1000, 12.5e6, 50e6, 249),
    (1000, 1e3, 50e6, 1),
])
def test_coherent_bin(n, f_in, f_s, expected):
    assert coherent_bin(n, f_in, f_s) == expected


@pytest.mark.parametrize("n, f_in, f_s", [(128, 25e6, 50e6), (128, 0.0, 50e6), (8, 1e6, 50e6), (128.5, 1e6, 50e6)])
def test_coherent_bin_rejects(n, f_in, f_s):
    with pytest.raises(MeasurementError):
        coherent_bin(n, f_in, f_s)


@pytest.mark.parametrize("samples", [
    [],
    np.ones(8),
    np.ones(128),
    np.where(np.arange(128) == 5, np.nan, record(128, [(63, 0.0, 0.0)])),
    record(128, [(63, 0.0, 0.0)]).reshape(2, 64),
])
def test_undecidable_records_raise(samples):
    with pytest.raises(MeasurementError):
        sfdr(samples)


def test_windowed_needs_more_samples():
    with pytest.raises(MeasurementError, match="at least"):
        sfdr(record(32, [(7.3, 0.0, 0.0)]), coherent=False)


def test_windowed_tone_near_dc_raises():
    with pytest.raises(MeasurementError, match="DC"):
        sfdr(record(1000, [(6.2, 0.0, 0.0), (300.0, -70.0, 0.0)]), coherent=False)
