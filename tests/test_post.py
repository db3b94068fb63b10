"""Tests of the bench post figures that are not plain library calls."""

import numpy as np
import pytest

from sarp import MeasurementError, post
from sarp.feedthrough import tone_amplitude


EDGE = 100e-12


def pulses(time, windows, level):
    """Zero with a pulse of level over each (start, stop) window, with linear edges of EDGE."""
    wave = np.zeros_like(time)
    for start, stop in windows:
        wave += level * (np.clip((time - start) / EDGE, 0.0, 1.0) - np.clip((time - stop) / EDGE, 0.0, 1.0))
    return wave


def test_tone_amplitude_with_drift():
    time = np.linspace(0.0, 200e-9, 4001)
    wave = 0.3 + 1e5 * time + 2e-4 * np.sin(2 * np.pi * 24.6e6 * time + 0.7)
    assert tone_amplitude(time, wave, 24.6e6) == pytest.approx(2e-4, rel=1e-3)


def test_tone_amplitude_with_third_harmonic():
    time = np.linspace(0.0, 400e-9, 8001)
    wave = 1e-3 * np.sin(2 * np.pi * 24.6e6 * time) + 1e-3 * np.sin(2 * np.pi * 73.8e6 * time)
    assert tone_amplitude(time, wave, 24.6e6) == pytest.approx(1e-3, rel=0.02)


def test_tone_amplitude_short_record_fails():
    time = np.linspace(0.0, 50e-9, 1001)
    with pytest.raises(MeasurementError):
        tone_amplitude(time, np.sin(2 * np.pi * 24.6e6 * time), 24.6e6)


@pytest.mark.parametrize("margins", [(300e-12, 120e-12), (120e-12, 300e-12)])
def test_hold_margin_takes_the_least(margins):
    time = np.linspace(0.0, 60e-9, 60001)
    falls = [10e-9, 40e-9]
    hold = pulses(time, [(fall + margin, fall + 8e-9) for fall, margin in zip(falls, margins)], 1.2)
    gate = pulses(time, [(fall - 9e-9, fall) for fall in falls], 2.0)
    found = post.hold_margin(time, hold, gate, 1.2)
    # hold is read at 0.1 VDD on its edge, the gate at GATE_OFF on its edge
    expected = min(margins) + 0.1 * EDGE - (1.0 - post.GATE_OFF / 2.0) * EDGE
    assert found == pytest.approx(expected, abs=1e-12)


def test_hold_margin_negative_when_hold_leads():
    time = np.linspace(0.0, 30e-9, 30001)
    hold = pulses(time, [(9.8e-9, 18e-9)], 1.2)
    gate = pulses(time, [(1e-9, 10e-9)], 2.0)
    assert post.hold_margin(time, hold, gate, 1.2) < -150e-12


def test_hold_margin_needs_a_gate_edge():
    time = np.linspace(0.0, 30e-9, 30001)
    hold = pulses(time, [(10e-9, 18e-9)], 1.2)
    gate = np.full_like(time, 2.0)
    with pytest.raises(MeasurementError):
        post.hold_margin(time, hold, gate, 1.2)


def test_run_without_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasurementError):
        post.Run()


def test_main_fails_on_missing_raw(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert post.main(["function"]) == 1
    assert "no such raw file" in capsys.readouterr().err


def test_main_rejects_unknown_bench():
    assert post.main(["nokit"]) == 2


class SteppedRun(post.Run):
    """A run whose held reads see a source that steps at a chosen time in each period."""

    def __init__(self, step_at):
        self.vdd = 1.2
        self.step_at = step_at

    def raw(self, name, vectors, plot=None):
        time = np.linspace(0.0, 224e-9, 224001)
        phase = np.mod(time, 20e-9)
        hold = 1.2 * (((phase > 16.2e-9) | (phase < 5e-9)) & (time > 10e-9))
        source = 0.1 * np.floor((time - self.step_at) / 20e-9)
        data = {"time": time, "v(hold)": hold.astype(float), "v(sp)": 0.6 + source, "v(sn)": 0.6 - source}
        data["v(topp)"] = 1.2 - data["v(sp)"]
        data["v(topn)"] = 1.2 - data["v(sn)"]
        return {vector: data[vector] for vector in ["time"] + list(vectors)}


def test_held_read_fails_when_the_input_steps_in_it():
    # reads run 4 to 5 ns after hold rises at 16.2 ns, so 20.2 to 21.2 ns
    with pytest.raises(MeasurementError, match="moves"):
        SteppedRun(step_at=0.5e-9).held("settling.raw", 20e-9, still=post.SOURCES)
    held = SteppedRun(step_at=3.5e-9).held("settling.raw", 20e-9, still=post.SOURCES)
    assert held.size == 11
