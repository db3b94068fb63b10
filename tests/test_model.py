import dataclasses
import math

import numpy as np
import pytest

from sarp import MeasurementError, model, model_bench, spectrum

VDD = 1.2
PERIOD = 20e-9


def synthetic_ramp(k0=0.93, k1=0.01, injection=(4e-3, 2e-3, 1e-4), tau=0.7e-9, start=0.4e-9, eta=0.9,
                   tau_ramp=0.5e-9, step=0.05):
    """Waves of a ramp run with known parameters, sampled every 10 ps over 24 periods."""
    time = np.arange(0.0, 24 * PERIOD, 10e-12)
    phase = time % PERIOD
    clock = np.where((phase > 5e-9) & (phase < 15e-9), VDD, 0.0)
    track = np.where((phase > 7e-9) & (phase < 15.3e-9), VDD, 0.0)
    sample = np.where((phase > 7e-9) & (phase < 15.1e-9), VDD, 0.0)
    hold = np.where((phase > 16e-9) | (phase < 5.4e-9), VDD, 0.0)
    dac = np.where((phase > 20.5e-9 % PERIOD) & (phase < 28.5e-9 % PERIOD), step, 0.0)
    waves = {"time": time, "v(clk)": clock, "v(xdut.trk)": track, "v(xdut.smp)": sample, "v(hold)": hold,
             "v(dacp)": dac}

    slope = VDD / (22 * PERIOD)
    for side, sign in (("p", 1.0), ("n", -1.0)):
        vin = np.clip(VDD / 2 + sign * slope * (time - 12 * PERIOD), 0.0, VDD)
        rate = sign * slope

        # CB's bottom plate: exponential from start of track, ramp lag tau_ramp
        since = np.maximum(phase - 7e-9 - start, 0.0)
        lag = np.where(phase > 7e-9 + start, vin * np.exp(-since / tau), vin) + tau_ramp * rate
        cbb = vin - lag
        gate = vin + 1.0 - 0.1 * vin - eta * lag

        # held value from the charge at the sampling instant, kept from smp's fall to the next track
        instants = (np.floor((time - 15.1e-9) / PERIOD) * PERIOD + 15.1e-9)
        kept = np.interp(instants, time, vin)
        level = k0 + k1 * kept
        held = VDD - level * (kept - dac) + np.polynomial.chebyshev.chebval(2 * kept / VDD - 1, injection)
        top = np.where(hold > VDD / 2, held, VDD)
        waves.update({f"v(in{side})": vin, f"v(bot{side})": vin, f"v(top{side})": top,
                      f"v(xdut.xpair.xbs{side}.gate)": gate, f"v(xdut.xpair.xbs{side}.cbb)": cbb})
    return waves


def records_of(waves):
    positive = model.ramp_records(waves, VDD, "p")
    negative = model.ramp_records(waves, VDD, "n")
    return positive, negative


def test_polyfit_known_cubic_and_order():
    x = np.linspace(0, 1.2, 20)
    coefficients = model.polyfit(x, 0.5 - 0.25 * x + 0.125 * x ** 3, 3, "cubic")
    assert coefficients == pytest.approx([0.5, -0.25, 0.0, 0.125], abs=1e-9)


def test_polyfit_rejects_short_and_flat_inputs():
    with pytest.raises(MeasurementError):
        model.polyfit([0.1, 0.2, 0.3], [1, 2, 3], 3, "short")
    with pytest.raises(MeasurementError):
        model.polyfit([0.5] * 8, range(8), 1, "flat")


def test_ramp_records_read_the_hold_and_the_step():
    positive, negative = records_of(synthetic_ramp())
    assert len(positive) == len(negative) >= 20
    for record in positive:
        assert record.step == pytest.approx(0.05)
        assert record.track == pytest.approx(8.1e-9, abs=20e-12)
        assert record.vgs == pytest.approx(1.0 - 0.1 * record.vin - 0.9 * record.lag, abs=1e-4)


def test_fit_hold_recovers_attenuation_and_injection():
    positive, negative = records_of(synthetic_ramp(k0=0.93, k1=0.01, injection=(4e-3, 2e-3, 3e-4, -2e-4)))
    k0, k1, injection = model.fit_hold(positive + negative, VDD, ["p"] * len(positive) + ["n"] * len(negative))
    assert k0 == pytest.approx(0.93, abs=1e-4)
    assert k1 == pytest.approx(0.01, abs=2e-4)
    assert injection[:4] == pytest.approx([4e-3, 2e-3, 3e-4, -2e-4], abs=2e-5)


def test_fit_hold_sees_a_halved_step():
    positive, negative = records_of(synthetic_ramp(k0=0.93, step=0.1))
    halved = [model.RampRecord(**{**record.__dict__, "step": record.step / 2}) for record in positive + negative]
    with pytest.raises(MeasurementError, match="attenuation 1.86"):
        model.fit_hold(halved, VDD, ["p"] * len(positive) + ["n"] * len(negative))


def test_fit_hold_fails_without_a_step():
    with pytest.raises(MeasurementError, match="CDAC"):
        records_of(synthetic_ramp(step=0.0))
    positive, negative = records_of(synthetic_ramp())
    flat = [model.RampRecord(**{**record.__dict__, "step": 0.0}) for record in positive + negative]
    with pytest.raises(MeasurementError, match="CDAC step"):
        model.fit_hold(flat, VDD, ["p"] * len(positive) + ["n"] * len(negative))


def test_fit_gate_recovers_tau_start_eta_and_ramp_lag():
    positive, negative = records_of(synthetic_ramp(tau=0.7e-9, start=0.4e-9, eta=0.9, tau_ramp=0.5e-9))
    gate = model.fit_gate(positive, negative)
    assert gate["eta"] == pytest.approx(0.9, abs=0.01)
    assert model.polyval(gate["tau"], 0.6) == pytest.approx(0.7e-9, rel=0.05)
    assert model.polyval(gate["t_gate"], 0.6) == pytest.approx(0.4e-9, abs=0.1e-9)
    assert model.polyval(gate["tau_ramp"], 0.6) == pytest.approx(0.5e-9, rel=0.05)
    assert model.polyval(gate["vgs_final"], 0.6) == pytest.approx(1.0 - 0.06, abs=2e-3)


def test_fit_gate_takes_a_gate_that_lags_more_than_cb_bottom():
    positive, negative = records_of(synthetic_ramp(eta=1.2))
    assert model.fit_gate(positive, negative)["eta"] == pytest.approx(1.2, abs=0.01)
    positive, negative = records_of(synthetic_ramp(eta=1.6))
    with pytest.raises(MeasurementError, match="eta"):
        model.fit_gate(positive, negative)


def test_fit_gate_skips_the_start_of_track_kick():
    # Low inputs' lag dips below the fitted band early in track and comes back above it, as the
    # kick of the lift node does; only the decay after it is fitted
    positive, negative = records_of(synthetic_ramp(tau=0.7e-9, start=0.4e-9, eta=0.9, tau_ramp=0.5e-9))
    kicked = []
    for record in positive + negative:
        if 0.15 < record.vin < 0.35:
            early = record.since_track < 0.35e-9
            lag = record.track_lag.copy()
            lag[early] = np.where(record.since_track[early] < 0.2e-9, 0.05 * record.vin, 0.3 * record.vin)
            record = dataclasses.replace(record, track_lag=lag)
        kicked.append(record)
    gate = model.fit_gate(kicked[:len(positive)], kicked[len(positive):])
    assert model.polyval(gate["tau"], 0.25) == pytest.approx(0.7e-9, rel=0.05)
    assert model.polyval(gate["t_gate"], 0.25) == pytest.approx(0.4e-9, abs=0.1e-9)


def test_fit_switch_recovers_a_triode_switch():
    vin = np.arange(0.0, 1.2001, 0.02)
    vgs = np.arange(0.5, 1.5001, 0.02)
    threshold = 0.4 + 0.1 * vin
    conductance = 0.06 * np.maximum(vgs[:, None] - threshold[None, :], 0.01)
    final = [1.1, -0.1, 0.0, 0.0]
    fitted = model.fit_switch(vin, vgs, -conductance * 1e-3, 1e-3, final)
    for v in (0.1, 0.6, 1.1):
        expected = 1.0 / (0.06 * (1.1 - 0.1 * v - 0.4 - 0.1 * v))
        assert model.polyval(fitted["ron"], v) == pytest.approx(expected, rel=0.01)


def test_read_sweep_fails_on_missing_or_garbled(tmp_path):
    with pytest.raises(MeasurementError):
        model.read_sweep(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0.0 1e-3\n0.02 oops\n")
    with pytest.raises(MeasurementError):
        model.read_sweep(garbled)
    ragged = tmp_path / "ragged.txt"
    ragged.write_text("0 1\n0.5 1\n1.0 1\n0 1\n0.5 1\n")
    with pytest.raises(MeasurementError):
        model.read_sweep(ragged)


def test_read_held_fails_on_missing_garbled_or_short(tmp_path):
    with pytest.raises(MeasurementError):
        model.read_held(tmp_path / "absent.txt", 4)
    (tmp_path / "garbled.txt").write_text("1.0\n2.0\nnan?\n4.0\n")
    with pytest.raises(MeasurementError):
        model.read_held(tmp_path / "garbled.txt", 4)
    (tmp_path / "short.txt").write_text("1.0\n2.0\n")
    with pytest.raises(MeasurementError):
        model.read_held(tmp_path / "short.txt", 4)


def test_error_db_is_absolute():
    assert model.error_db(80.0, 83.0) == pytest.approx(3.0)
    assert model.error_db(83.0, 80.0) == pytest.approx(3.0)
    with pytest.raises(MeasurementError):
        model.error_db(float("nan"), 80.0)


def test_main_switch_from_extracted_and_schematic_netlists():
    extracted = ("X24 inp xbsp_gate botp vss sg13_lv_nmos w=2u l=0.13u\n"
                 "X91 botp xbsp_gate inp vss sg13_lv_nmos w=2u l=0.13u\n"
                 "X16 botn xbsn_gate inn vss sg13_lv_nmos w=2u l=0.13u\n")
    assert model_bench.main_switch(extracted, "p") == ["X24 d g s 0 sg13_lv_nmos w=2u l=0.13u",
                                                       "X91 d g s 0 sg13_lv_nmos w=2u l=0.13u"]
    schematic = (".subckt sarp_bootstrap vdd vss vin vout pre pre_b trk trk_b hld_b\n"
                 "xmain vin gate vout vss sg13_lv_nmos w=24u l=0.13u ng=12   ; note\n.ends sarp_bootstrap\n")
    assert model_bench.main_switch(schematic, "n") == ["xmain d g s 0 sg13_lv_nmos w=24u l=0.13u ng=12"]
    with pytest.raises(MeasurementError):
        model_bench.main_switch("* nothing here\n", "p")


def test_compose_fails_on_a_missing_deck(tmp_path):
    with pytest.raises(MeasurementError):
        model_bench.compose(tmp_path / "absent.sp", tmp_path / "out.sp", "header", "netlist")


def test_bench_needs_its_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasurementError):
        model_bench.environment("SIGNOFF_DIR")


LINEAR = {"vdd": VDD, "cs": 1e-12, "ct": 70e-15, "attenuation": 0.93, "attenuation_level": 0.0, "rtop": 600.0,
          "eta": 0.0, "t_track": 2.2e-9, "t_sample": 0.12e-9, "t_hold": 1.2e-9, "t_release": 0.4e-9,
          "injection": [0.0] * (model.INJECTION_DEGREE + 1), "vgs_final": [1.1, 0.0, 0.0, 0.0],
          "tau": [0.5e-9, 0.0, 0.0], "tau_ramp": [0.5e-9, 0.0, 0.0], "t_gate": [0.3e-9, 0.0],
          "ron": [40.0, 0.0, 0.0, 0.0, 0.0], "gate": [0.0] * (model.GATE_POWERS * (model.GATE_ORDERS + 1))}


def test_svh_lists_every_parameter_and_fails_on_a_short_polynomial():
    text = model.svh(LINEAR, 25.0)
    assert "localparam real RS = 25.0;" in text
    assert ".INJECTION_8(INJECTION_8)" in text and ".GATE_11(GATE_11)" in text
    with pytest.raises(MeasurementError):
        model.svh({**LINEAR, "ron": [40.0]}, 25.0)


def test_linear_model_holds_the_attenuated_sine(tmp_path):
    amplitude = 0.5
    held = model_bench.run_model(tmp_path, LINEAR, frequency=50e6 * 7 / 64, amplitude=amplitude, count=64)
    result = spectrum.sfdr(held, coherent=True)
    assert result.fundamental_bin == 7
    assert result.sfdr_db > 110.0
    # track-mode loop of 665 ohm and about 0.93 pF barely attenuates at 5.5 MHz
    assert result.fundamental_amplitude == pytest.approx(0.93 * 2 * amplitude, rel=0.01)


def test_model_output_falls_as_the_input_rises(tmp_path):
    held = model_bench.run_model(tmp_path, LINEAR, frequency=50e6 * 1 / 64, amplitude=0.5, count=64)
    phases = 2 * math.pi * (np.arange(64) + 2) / 64
    assert np.corrcoef(held, np.sin(phases))[0, 1] < -0.99


def test_static_cubic_injection_gives_its_third_harmonic(tmp_path):
    # A cubic of c3 (u - VDD/2)^3 per side, whose inputs move in opposite
    # directions, adds 2 c3 A^3 / 4 at the third harmonic of the difference.
    c3, amplitude = 0.02, 0.5
    scale = VDD / 2
    injection = [0.0] * (model.INJECTION_DEGREE + 1)
    injection[3] = c3 * scale ** 3 / 4
    injection[1] = 3 * c3 * scale ** 3 / 4
    held = model_bench.run_model(tmp_path, {**LINEAR, "injection": injection},
                                 frequency=50e6 * 3 / 64, amplitude=amplitude, count=64)
    power = np.abs(np.fft.rfft(held - held.mean())) ** 2
    ratio_db = 10 * math.log10(power[9] / power[3])
    fundamental = 0.93 * 2 * amplitude
    expected = 20 * math.log10((2 * c3 * amplitude ** 3 / 4) / fundamental)
    assert ratio_db == pytest.approx(expected, abs=0.3)


def test_model_run_fails_on_bad_parameters(tmp_path):
    with pytest.raises(MeasurementError):
        model_bench.run_model(tmp_path, {**LINEAR, "rtop": float("nan")})


def test_ngspice_failure_is_an_error(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken deck\nr1 a 0 1k\n.control\nset num_threads=1\ntran 1n 10n\nwrite out.raw v(nowhere)\n.endc\n.end\n")
    with pytest.raises(MeasurementError):
        model_bench.ngspice(deck, tmp_path, "never.raw")
