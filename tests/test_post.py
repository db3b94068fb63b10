"""Tests of the bench post figures that are not plain library calls."""

import pathlib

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


def pair_waves(gate_over_input, trk_low_at=None):
    """Four samples at 10, 30, 50 and 70 ns, each side's gate above its input by the given amounts."""
    time = np.linspace(0.0, 75e-9, 75001)
    starts = [1e-9 + 20e-9 * k for k in range(4)]
    trk_windows = [(start + 2e-9, start + 10.3e-9) for start in starts]
    if trk_low_at is not None:
        trk_windows[trk_low_at] = (starts[trk_low_at] + 2e-9, starts[trk_low_at] + 8e-9)
    data = {"time": time,
            "v(smp)": pulses(time, [(start, start + 9e-9) for start in starts], 1.2),
            "v(trk)": pulses(time, trk_windows, 1.2),
            "v(pre)": pulses(time, [(start + 0.3e-9, start + 1.6e-9) for start in starts], 1.2)}
    levels = {"p": [0.6, 0.0, 0.6, 1.2], "n": [0.6, 1.2, 0.6, 0.0]}
    for side in "pn":
        data[f"v(in{side})"] = np.interp(time, [0, 16e-9, 16.1e-9, 36e-9, 36.1e-9, 56e-9, 56.1e-9, 75e-9],
                                         np.repeat(levels[side], 2))
        data[f"v(bot{side})"] = data[f"v(in{side})"] - 0.01
        over = np.interp(time, [0, 20e-9, 20.1e-9, 40e-9, 40.1e-9, 60e-9, 60.1e-9, 75e-9],
                         np.repeat([2.0] + list(gate_over_input[side]), 2))
        data[f"v(xdut.xbs{side}.gate)"] = data[f"v(in{side})"] + over
    return data


@pytest.mark.parametrize("worst, sample, vin", [("p", 1, 0.6), ("n", 2, 0.0)])
def test_pair_vgs_takes_the_least_of_both_sides(worst, sample, vin):
    # one sample of the worst side has 1.02 V, every other at least 1.08 V
    over = {"p": [1.10, 1.09, 1.08], "n": [1.08, 1.09, 1.10]}
    over[worst][sample] = 1.02
    ratio, found = post.pair_vgs_figures(pair_waves(over), 1.2)
    assert ratio == pytest.approx(1.02 / 1.2, abs=1e-6)
    assert found == pytest.approx(vin, abs=1e-6)


def test_pair_vgs_skips_the_warm_up_sample():
    # the first sample, with the gate 2 V above the input, is not among the three read
    over = {"p": [1.1, 1.1, 1.1], "n": [1.1, 1.1, 1.1]}
    data = pair_waves(over)
    data["v(xdut.xbsp.gate)"][data["time"] < 15e-9] -= 1.9
    ratio, _ = post.pair_vgs_figures(data, 1.2)
    assert ratio == pytest.approx(1.1 / 1.2, abs=1e-6)


def test_pair_vgs_refuses_a_sample_outside_track():
    over = {"p": [1.1, 1.1, 1.1], "n": [1.1, 1.1, 1.1]}
    with pytest.raises(MeasurementError, match="outside the track phase"):
        post.pair_vgs_figures(pair_waves(over, trk_low_at=2), 1.2)


def test_pair_vgs_needs_every_sample():
    data = pair_waves({"p": [1.1, 1.1, 1.1], "n": [1.1, 1.1, 1.1]})
    data["v(smp)"][data["time"] > 60e-9] = 0.0
    with pytest.raises(MeasurementError, match="found 3 samples"):
        post.pair_vgs_figures(data, 1.2)


def test_pair_vgs_fails_on_missing_raw(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    (tmp_path / "pair_vgs.raw").write_text("not a raw file\n")
    assert post.main(["pair_vgs"]) == 1
    assert "pair_vgs" in capsys.readouterr().err


PAIR_PORTS = "vdd vss inp inn botp botn topp topn pre pre_b trk trk_b hld_b smp rst"

STRESS_DECK = f"""* stress run of an extracted pair
.subckt sarp_frontend vdd vss inp inn topp topn
xpair vdd vss inp inn botp botn topp topn pre pre_b trk trk_b hld_b smp rst sarp_pair
.ends
xdut vdd 0 inp inn topp topn sarp_frontend
"""

# xlift and xprot of xbsp, every finger facing away from the schematic but one
STRESS_CELLS = f"""* sarp_pair, extracted by Magic
.subckt sarp_pair {PAIR_PORTS}
X4 xbsp_cbt xbsp_lift xbsp_gate xbsp_cbt sg13_lv_pmos w=4u l=0.13u
X6 xbsp_pmid xbsp_guard xbsp_gate xbsp_gate sg13_hv_pmos w=2u l=0.4u
X72 xbsp_gate xbsp_guard xbsp_pmid xbsp_gate sg13_hv_pmos w=2u l=0.4u
X141 xbsp_pmid xbsp_guard xbsp_gate xbsp_gate sg13_hv_pmos w=2u l=0.4u
X182 xbsp_pmid xbsp_guard xbsp_gate xbsp_gate sg13_hv_pmos w=2u l=0.4u
.ends sarp_pair
"""

# The schematic that the post reads from spice/ under the working folder
STRESS_SCHEMATIC = f"""* sarp_pair
.subckt sarp_bootstrap vdd vss vin vout pre pre_b trk trk_b hld_b
xprot gate guard pmid gate sg13_hv_pmos w=8u l=0.4u ng=4
xlift gate lift cbt cbt sg13_lv_pmos w=4u l=0.13u
.ends sarp_bootstrap
.subckt sarp_pair {PAIR_PORTS}
xbsp vdd vss inp botp pre pre_b trk trk_b hld_b sarp_bootstrap
xbsn vdd vss inn botn pre pre_b trk trk_b hld_b sarp_bootstrap
.ends sarp_pair
"""


class StressRun:
    def __init__(self, folder):
        self.folder, self.vdd = folder, 1.2
        time = np.linspace(0.0, 500e-9, 501)
        levels = {"vdd": 1.2, "xdut.xpair.xbsp_cbt": 1.2, "xdut.xpair.xbsp_gate": 1.2, "xdut.xpair.xbsp_pmid": 1.2,
                  "xdut.xpair.xbsp_lift": 0.6, "xdut.xpair.xbsp_guard": 0.6, "topp": 0.6, "topn": 0.6}
        self.waves = {name: np.full(time.size, level) for name, level in levels.items()}
        self.waves["time"] = time
        self.waves["xdut.rst"] = np.where(time > 250e-9, 1.2, 0.0)
        self.waves["hold"] = np.where(time > 400e-9, 1.2, 0.0)

        # xlift's gate against its drawn source cbt, xprot's against pmid, then
        # pmid forward, more during the supply ramp than after it
        self.waves["xdut.xpair.xbsp_lift"][100] = -0.2
        self.waves["xdut.xpair.xbsp_gate"][100] = 1.0
        self.waves["xdut.xpair.xbsp_guard"][200] = 3.0
        self.waves["xdut.xpair.xbsp_pmid"][200] = 1.0
        self.waves["xdut.xpair.xbsp_pmid"][80] = 1.7
        self.waves["xdut.xpair.xbsp_pmid"][300] = 1.5

        self.steps = self.step_waves(self.waves)

    @staticmethod
    def step_waves(waves, delays=None):
        """The same nodes on the step run's record: trk rises every 20 ns from 140 ns, rst is high for
        4 ns from 1 ns before, and each trigger rises once, at its delay after trk in its own period."""
        time = np.linspace(0.0, 300e-9, 30001)
        steps = {name: np.interp(time, waves["time"], wave) for name, wave in waves.items() if name != "time"}
        steps["time"] = time
        steps["xdut.trk"] = pulses(time, [(140e-9 + 20e-9 * k, 148e-9 + 20e-9 * k) for k in range(8)], 1.2)
        steps["xdut.rst"] = pulses(time, [(139e-9 + 20e-9 * k, 143e-9 + 20e-9 * k) for k in range(8)], 1.2)
        for (name, delay), start in zip(post.STEP_TRIGGERS, (160e-9, 180e-9, 200e-9)):
            delay = (delays or {}).get(name, delay)
            steps[name] = pulses(time, [(start + delay + 10e-12, 400e-9)], 1.0)
        return steps

    def raw(self, name, vectors):
        waves = {"stress.raw": self.waves, "stress_step.raw": self.steps}[name]
        return {vector: waves[vector] for vector in ["time", *vectors]}


def stress_folder(tmp_path, cells=STRESS_CELLS):
    (tmp_path / "run.sp").write_text(STRESS_DECK)
    (tmp_path / "cells.spice").write_text(cells)
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "sarp_pair.spice").write_text(STRESS_SCHEMATIC)
    return tmp_path


def test_stress_names_schematic_devices(monkeypatch, tmp_path, capsys):
    monkeypatch.chdir(stress_folder(tmp_path))
    run = StressRun(tmp_path)
    # In the step run xlift's gate goes 0.1 V further from its source (the worst lv device is in the
    # step run, the worst hv one in the main run), pmid 0.15 V above xprot's well and a top plate 50 mV
    # above VDD
    step_time = run.steps["time"]
    run.steps["xdut.xpair.xbsp_lift"][step_time > 250e-9] = -0.3
    run.steps["xdut.xpair.xbsp_pmid"][:] = 1.2
    run.steps["xdut.xpair.xbsp_pmid"][np.argmin(abs(step_time - 250e-9))] = 1.35
    run.steps["topp"][step_time > 141e-9] = 1.25
    post.stress_figures(run)
    lines = capsys.readouterr().out.splitlines()
    assert lines == [
        "lv_margin_mv = -200",
        "lv_main_mv = -100",
        "lv worst, main run: xdut.xpair.xbsp.xlift vgs 1.4000 V at 100.00 ns",
        "lv_step_mv = -200",
        "lv worst, step run: xdut.xpair.xbsp.xlift vgs 1.5000 V at 250.01 ns",
        "hv_margin_mv = 1300",
        "hv_main_mv = 1300",
        "hv worst, main run: xdut.xpair.xbsp.xprot vgs 2.0000 V at 200.00 ns",
        "hv_step_mv = 1500",
        "hv worst, step run: xdut.xpair.xbsp.xprot vgs 1.8000 V at 200.00 ns",
        "junction_forward_mv = 500",
        "junction worst: xdut.xpair.xbsp.xprot s 0.5000 V at 80.00 ns",
        "junction_operating_mv = 300",
        "operating junction worst: xdut.xpair.xbsp.xprot s 0.3000 V at 300.00 ns",
        "top_over_mv = -600",
        "top_track_over_mv = -600",
        "top_hold_min = 0.6",
        "step_junction_mv = 150",
        "step run junction worst: xdut.xpair.xbsp.xprot s 0.1500 V at 250.00 ns",
        "step_top_over_mv = 50",
        "step_top_track_over_mv = 50",
    ]


@pytest.mark.parametrize("name, delay", [("stepa", 2e-9), ("stepb", 0.0), ("stepc", 1e-9)])
def test_stress_refuses_a_step_off_its_instant(monkeypatch, tmp_path, name, delay):
    monkeypatch.chdir(stress_folder(tmp_path))
    run = StressRun(tmp_path)
    run.steps = run.step_waves(run.waves, {name: delay})
    with pytest.raises(MeasurementError, match=f"{name} rises at"):
        post.stress_figures(run)


def test_stress_refuses_a_trigger_that_never_fired(monkeypatch, tmp_path):
    monkeypatch.chdir(stress_folder(tmp_path))
    run = StressRun(tmp_path)
    run.steps["stepc"][:] = 0.0
    with pytest.raises(MeasurementError, match="stepc: wave never rises"):
        post.stress_figures(run)


def test_stress_refuses_a_trigger_that_fired_twice(monkeypatch, tmp_path):
    monkeypatch.chdir(stress_folder(tmp_path))
    run = StressRun(tmp_path)
    run.steps["stepb"][run.steps["time"] > 260e-9] = 0.0
    with pytest.raises(MeasurementError, match="stepb rose 1 times and ends at 0"):
        post.stress_figures(run)


def test_stress_without_pair_fails(monkeypatch, tmp_path):
    monkeypatch.chdir(stress_folder(tmp_path, STRESS_CELLS.replace("sarp_pair", "other_pair")))
    with pytest.raises(MeasurementError, match="sarp_pair"):
        post.stress_figures(StressRun(tmp_path))

