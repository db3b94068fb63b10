"""Tests of the raw file reader."""

import pathlib

import numpy as np
import pytest

from sarp import MeasurementError
from sarp.rawfile import read_raw

CASES = pathlib.Path(__file__).resolve().parent / "cases"
TAU = 1e-6
STEP_AT = 1e-6 + 0.5e-9


def test_binary_step_matches_rc_response():
    data = read_raw(CASES / "rc_step.raw", ["v(out)", "in"])
    assert set(data) == {"time", "v(out)", "in"}

    time, out = data["time"], data["v(out)"]
    assert time[0] == 0.0 and time[-1] == pytest.approx(8e-6)
    assert np.all(np.diff(time) > 0)
    after = time > 1.2e-6
    expected = 1.0 - np.exp(-(time[after] - STEP_AT) / TAU)
    assert np.max(np.abs(out[after] - expected)) < 2e-3
    assert data["in"][time > 1.01e-6] == pytest.approx(1.0)


def test_ascii_equals_binary():
    names = ["v(in)", "v(out)", "i(v1)"]
    binary = read_raw(CASES / "rc_step.raw", names)
    ascii_data = read_raw(CASES / "rc_step_ascii.raw", names)
    for key in ["time"] + names:
        assert np.allclose(ascii_data[key], binary[key], rtol=1e-12, atol=1e-18)


@pytest.mark.parametrize("name", ["i(v1)", "v1#branch", "I(V1)", "V1#BRANCH"])
def test_source_current_spellings(name):
    data = read_raw(CASES / "rc_step.raw", [name])

    # The source delivers 1 mA just after the step, so ngspice reads about -1 mA
    assert data[name].min() == pytest.approx(-1e-3, rel=0.02)
    assert data[name].max() < 1e-9


@pytest.mark.parametrize("name", ["v(out)", "out", "V(OUT)", "Out", "v( out )"])
def test_voltage_spellings(name):
    data = read_raw(CASES / "rc_step.raw", [name])
    assert data[name][-1] == pytest.approx(1.0 - np.exp(-(8e-6 - STEP_AT) / TAU), abs=2e-3)


@pytest.mark.parametrize("name", ["v(xo.x1.mid)", "xo.x1.mid", "v(xo.x1_mid)"])
def test_node_of_an_extracted_subcircuit(name):
    # R2 takes three quarters of the 1 V step
    data = read_raw(CASES / "flat_probe.raw", [name])
    assert data[name][-1] == pytest.approx(0.75, abs=1e-6)


def test_node_missing_in_every_spelling_raises():
    with pytest.raises(MeasurementError, match="x1.top"):
        read_raw(CASES / "flat_probe.raw", ["v(xo.x1.top)"])


def test_single_name_as_string():
    data = read_raw(CASES / "rc_step.raw", "v(out)")
    assert set(data) == {"time", "v(out)"}


def test_noise_plots_selected_by_name():
    spectrum = read_raw(CASES / "rc_noise.raw", ["onoise_spectrum"])
    assert set(spectrum) == {"frequency", "onoise_spectrum"}
    assert spectrum["frequency"][0] == pytest.approx(10.0)
    assert spectrum["frequency"][-1] == pytest.approx(1e9)

    chosen = read_raw(CASES / "rc_noise.raw", ["onoise_spectrum"], plot="spectral density")
    assert np.array_equal(chosen["onoise_spectrum"], spectrum["onoise_spectrum"])

    total = read_raw(CASES / "rc_noise.raw", ["onoise_total"], plot="Integrated")
    assert set(total) == {"onoise_total"}
    assert total["onoise_total"][0] == pytest.approx(2.035e-6, rel=0.01)


def test_ambiguous_plot_raises():
    with pytest.raises(MeasurementError, match="several plots"):
        read_raw(CASES / "rc_noise.raw", ["onoise_spectrum"], plot="noise")


def test_unknown_plot_raises():
    with pytest.raises(MeasurementError, match="no plot matches"):
        read_raw(CASES / "rc_noise.raw", ["onoise_spectrum"], plot="transient")


def test_vector_of_other_plot_raises():
    with pytest.raises(MeasurementError, match="onoise_total"):
        read_raw(CASES / "rc_noise.raw", ["onoise_total"])


def test_missing_file_raises():
    with pytest.raises(MeasurementError, match="no_such_run.raw"):
        read_raw(CASES / "no_such_run.raw", ["v(out)"])


def test_missing_vector_raises():
    with pytest.raises(MeasurementError, match=r"rc_step.raw.*v\(top\)"):
        read_raw(CASES / "rc_step.raw", ["v(out)", "v(top)"])


def test_no_names_raises():
    with pytest.raises(MeasurementError, match="no vectors"):
        read_raw(CASES / "rc_step.raw", [])


@pytest.mark.parametrize("name", ["rc_step_truncated.raw", "garbled.raw", "rc_step_empty.raw"])
def test_damaged_file_raises(name):
    with pytest.raises(MeasurementError, match=name):
        read_raw(CASES / name, ["v(out)"])


def test_non_finite_value_raises():
    with pytest.raises(MeasurementError, match="not finite"):
        read_raw(CASES / "rc_step_nan.raw", ["v(out)"])


def test_non_finite_value_elsewhere_is_not_read():
    data = read_raw(CASES / "rc_step_nan.raw", ["v(in)"])
    assert np.all(np.isfinite(data["v(in)"]))
