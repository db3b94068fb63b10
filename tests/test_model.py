import dataclasses
import math

import numpy as np
import pytest

from sarp import MeasurementError, model, model_bench, spectrum

VDD = 1.2
PERIOD = 20e-9


def synthetic_ramp(k0=0.93, k1=0.01, injection=(4e-3, 2e-3, 1e-4), tau=0.7e-9, start=0.4e-9, eta=0.9,
                   tau_ramp=0.5e-9, step=0.05, drift=None, rail_bend=0.0):
    """Waves of a ramp run with known parameters, sampled every 10 ps over 24 periods.

    drift(top) is the top plate's slope in hold, taken at its value at the fit's read and kept over the hold.
    rail_bend adds that much to the held value of a sample within 50 mV of either rail.
    """
    time = np.arange(0.0, 24 * PERIOD, 10e-12)
    phase = time % PERIOD
    clock = np.where((phase > 5e-9) & (phase < 15e-9), VDD, 0.0)
    track = np.where((phase > 7e-9) & (phase < 15.3e-9), VDD, 0.0)
    sample = np.where((phase > 7e-9) & (phase < 15.1e-9), VDD, 0.0)
    hold = np.where((phase > 16e-9) | (phase < 5.4e-9), VDD, 0.0)
    dac = np.where((phase > 20.5e-9 % PERIOD) & (phase < 28.5e-9 % PERIOD), step, 0.0)
    strong = np.where((phase > 5e-9) & (phase < 9.5e-9), 0.0, VDD)
    waves = {"time": time, "v(clk)": clock, "v(xdut.trk)": track, "v(xdut.smp)": sample, "v(hold)": hold,
             "v(dacp)": dac, "v(xdut.xpair.xrsp.drvs)": strong, "v(xdut.xpair.xrsn.drvs)": strong}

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
        held += np.where(np.minimum(kept, VDD - kept) < 0.05, rail_bend, 0.0)
        if drift is not None:
            # hold starts at 16 ns into each period; the fit reads at 16 + 2 ns
            since = (phase - 16e-9) % PERIOD - 2e-9
            held += drift(held - level * dac) * since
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


def test_fit_hold_leaves_out_the_rails():
    # 300 uV within 50 mV of either rail would ring through a series fitted over them
    truth = [4e-3, 2e-3, 3e-4, -2e-4]
    fits = []
    for bend in (0.0, 3e-4):
        positive, negative = records_of(synthetic_ramp(injection=truth, rail_bend=bend))
        assert min(record.vin for record in positive) < 0.05
        fits.append(model.fit_hold(positive + negative, VDD, ["p"] * len(positive) + ["n"] * len(negative)))
    assert fits[1][0] == pytest.approx(fits[0][0], abs=1e-12)
    assert fits[1][2] == pytest.approx(fits[0][2], abs=1e-12)
    assert fits[1][2][:4] == pytest.approx(truth, abs=2e-5)
    near_rails = [record for record in positive + negative if min(record.vin, VDD - record.vin) < 0.05]
    with pytest.raises(MeasurementError):
        model.fit_hold(near_rails, VDD, ["p"] * len(near_rails))


def leak(top, coefficients=(2e5, 4e5, 1e5), thermal=0.0343):
    """Top-plate slope in hold of the model's form, in V/s."""
    x = VDD - np.asarray(top)
    return (coefficients[0] + coefficients[1] * x + coefficients[2] * x ** 2) * (1.0 - np.exp(-x / thermal))


def test_fit_drift_recovers_the_leak_and_keeps_the_attenuation():
    positive, negative = records_of(synthetic_ramp(k0=0.93, k1=0.01, drift=leak))
    records = positive + negative
    # Read without the drift taken out, the step would show about 5 % more attenuation
    k0, k1, _ = model.fit_hold(records, VDD, ["p"] * len(positive) + ["n"] * len(negative))
    assert k0 == pytest.approx(0.93, abs=2e-4)
    assert k1 == pytest.approx(0.01, abs=4e-4)
    fitted = model.fit_drift(records, VDD, 125.0)
    assert fitted["vt"] == pytest.approx(0.0343, rel=1e-3)
    top = np.array([0.2, 0.6, 1.0, 1.15])
    assert leak(top, fitted["drift"], fitted["vt"]) == pytest.approx(leak(top), rel=0.01)


def test_fit_drift_fails_on_bad_input():
    positive, negative = records_of(synthetic_ramp(drift=leak))
    records = positive + negative
    with pytest.raises(MeasurementError, match="temperature"):
        model.fit_drift(records, VDD, 400.0)
    with pytest.raises(MeasurementError):
        model.fit_drift(records, VDD, float("nan"))
    with pytest.raises(MeasurementError, match="span"):
        model.fit_drift([record for record in records if abs(record.held - 0.6) < 0.2], VDD, 125.0)
    wavy = [dataclasses.replace(record, drift=record.drift + 5e4 * math.sin(40.0 * record.held)) for record in records]
    with pytest.raises(MeasurementError, match="departs"):
        model.fit_drift(wavy, VDD, 125.0)


def test_strong_switch_timing_and_path():
    waves = synthetic_ramp()
    assert model.timing(model.phase_edges(waves, VDD))["t_strong"] == pytest.approx(4.5e-9, abs=20e-12)
    positive, negative = records_of(waves)
    records = [dataclasses.replace(record, strong_lift=40.0 * 1e-12 * record.strong_slope + 1e-4)
               for record in positive + negative]
    assert np.all(np.abs(records[0].strong_slope) > 1e6)
    assert model.fit_strong_path(records, 1e-12, 600.0) == pytest.approx(40.0, rel=0.01)
    backwards = [dataclasses.replace(record, strong_lift=-record.strong_lift) for record in records]
    with pytest.raises(MeasurementError):
        model.fit_strong_path(backwards, 1e-12, 600.0)
    with pytest.raises(MeasurementError):
        model.fit_strong_path(records, 1e-12, 60.0)


@pytest.mark.parametrize("vdd", [1.08, 1.2, 1.32])
def test_slew_source_crosses_each_level_at_its_rate(vdd):
    pairs = model.slew_pairs(vdd)
    assert len(pairs) >= 16
    assert {rate for _, rate in pairs} == set(model.SLEW_RATES)
    times, values = np.array(model.slew_source(pairs, vdd)).T
    assert np.all(np.diff(times) > 0) and values.min() >= 0.0 and values.max() <= vdd
    for index, (level, rate) in enumerate(pairs):
        crossing = (index + 1) * PERIOD + model.SLEW_CROSSING
        assert np.interp(crossing, times, values) == pytest.approx(level, abs=1e-6)
        slope = (np.interp(crossing + 0.2e-9, times, values) - np.interp(crossing - 0.2e-9, times, values)) / 0.4e-9
        assert slope == pytest.approx(rate, rel=1e-3)


def synthetic_slew(terms=(-0.2, 4e-4, 6e-4), square=-0.05, injection=(4e-3, 2e-3, 1e-4), k0=0.93, k1=0.01):
    """Held samples of a slew run of both sides, the top plate lifted by 600 ohm times 1 pF times the slew."""
    sides = []
    for sign, offset in ((1.0, 0.0), (-1.0, 2e-4)):
        pairs = model.slew_pairs(VDD)
        u = np.array([level if sign > 0 else VDD - level for level, _ in pairs])
        lift = 600.0 * 1e-12 * sign * np.array([rate for _, rate in pairs])
        x = 2.0 * u / VDD - 1.0
        held = (VDD - (k0 + k1 * u) * u + np.polynomial.chebyshev.chebval(x, injection) + offset
                + lift * (terms[0] + terms[1] * x + terms[2] * x ** 2) + square * lift ** 2)
        sides.append({"u": u, "lift": lift, "held": held})
    return sides


def test_fit_lift_recovers_the_terms():
    fitted = model.fit_lift(synthetic_slew(), VDD, 0.93, 0.01, [4e-3, 2e-3, 1e-4])
    assert fitted["lift"][0] == pytest.approx(-0.2, rel=1e-3)
    assert fitted["lift"][1:] == pytest.approx([4e-4, 6e-4], abs=2e-5)
    assert fitted["lift_square"] == pytest.approx(-0.05, rel=0.01)


def test_fit_lift_fails_on_bad_input():
    flat = [{**side, "lift": side["lift"] * 0.1} for side in synthetic_slew()]
    with pytest.raises(MeasurementError, match="lift"):
        model.fit_lift(flat, VDD, 0.93, 0.01, [4e-3, 2e-3, 1e-4])
    short = [{name: values[:3] for name, values in side.items()} for side in synthetic_slew()]
    with pytest.raises(MeasurementError):
        model.fit_lift(short, VDD, 0.93, 0.01, [4e-3, 2e-3, 1e-4])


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
          "rstrong": 40.0, "eta": 0.0, "vt": 0.0259, "lift_square": 0.0, "t_track": 2.2e-9, "t_sample": 0.12e-9,
          "t_hold": 1.2e-9, "t_release": 0.4e-9, "t_strong": 4.3e-9, "drift": [0.0] * (model.DRIFT_DEGREE + 1),
          "lift": [0.0, 0.0, 0.0],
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


def fundamental(held, bin_):
    return np.fft.rfft(held)[bin_] * 2 / held.size


def test_model_top_plate_drifts_from_the_fit_read_to_the_sar_read(tmp_path):
    # dtop/dt = 2e7 (VDD - top): the held difference decays by exp(-2e7 * 2.5 ns) from 2 ns into hold to 4.5 ns
    plain = model_bench.run_model(tmp_path, LINEAR, frequency=50e6 * 7 / 64, amplitude=0.5, count=64)
    leaking = model_bench.run_model(tmp_path, {**LINEAR, "drift": [0.0, 2e7, 0.0], "vt": 1e-4},
                                    frequency=50e6 * 7 / 64, amplitude=0.5, count=64)
    ratio = abs(fundamental(leaking, 7)) / abs(fundamental(plain, 7))
    assert ratio == pytest.approx(math.exp(-0.05), abs=2e-3)


def test_model_uses_the_strong_path_until_it_opens(tmp_path):
    def held(**changes):
        return model_bench.run_model(tmp_path, {**LINEAR, **changes}, frequency=50e6 * 7 / 64, amplitude=0.5, count=16)

    strong_throughout = held(rstrong=40.0, rtop=5000.0, t_strong=19e-9)
    assert strong_throughout == pytest.approx(held(rstrong=40.0, rtop=40.0), abs=1e-9)
    weak_throughout = held(rstrong=40.0, rtop=5000.0, t_strong=0.0)
    assert weak_throughout == pytest.approx(held(rstrong=5000.0, rtop=5000.0), abs=1e-9)
    assert np.max(np.abs(strong_throughout - weak_throughout)) > 1e-3


def test_model_adds_the_opening_charge_from_the_lift(tmp_path):
    # At 0.78 MHz the top plate stands RTOP Cs dvin/dt above VDD, so lift_0 = 1 adds
    # 2 RTOP Cs A w to the held difference, a quarter period ahead of the input
    frequency, amplitude = 50e6 / 64, 0.5
    plain = model_bench.run_model(tmp_path, LINEAR, frequency=frequency, amplitude=amplitude, count=64)
    opened = model_bench.run_model(tmp_path, {**LINEAR, "lift": [1.0, 0.0, 0.0]}, frequency=frequency,
                                   amplitude=amplitude, count=64)
    added = fundamental(opened - plain, 1)
    expected = 2 * 600.0 * 1e-12 * amplitude * 2 * math.pi * frequency
    assert abs(added) == pytest.approx(expected, rel=0.03)
    phases = 2 * math.pi * (np.arange(64) + 2) / 64
    assert np.corrcoef(opened - plain, np.cos(phases))[0, 1] > 0.99


def test_model_run_fails_on_bad_parameters(tmp_path):
    with pytest.raises(MeasurementError):
        model_bench.run_model(tmp_path, {**LINEAR, "rtop": float("nan")})


def test_ngspice_failure_is_an_error(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken deck\nr1 a 0 1k\n.control\nset num_threads=1\ntran 1n 10n\nwrite out.raw v(nowhere)\n.endc\n.end\n")
    with pytest.raises(MeasurementError):
        model_bench.ngspice(deck, tmp_path, "never.raw")


RC_DECK = "rc step {name}\nv1 a 0 pulse(0 1 1n 1n 1n 1 2)\nr1 a b 1k\nc1 b 0 1p\n.control\nset num_threads=1\n" \
          "tran 10p {stop}\nwrite {name}.raw v(b)\n.endc\n.end\n"


def test_decks_started_together_both_finish(tmp_path):
    runs = []
    for name in ("first", "second"):
        deck = tmp_path / f"{name}.sp"
        deck.write_text(RC_DECK.format(name=name, stop="20n"))
        runs.append(model_bench.start(deck, tmp_path, f"{name}.raw"))
    assert [model_bench.finish(run).name for run in runs] == ["first.raw", "second.raw"]


def test_a_failed_deck_fails_when_finished(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken deck\nr1 a 0 1k\n.control\nset num_threads=1\ntran 1n 10n\nwrite out.raw v(nowhere)\n.endc\n.end\n")
    run = model_bench.start(deck, tmp_path, "never.raw")
    with pytest.raises(MeasurementError, match="broken.sp failed"):
        model_bench.finish(run)


def test_stop_ends_a_deck_still_running(tmp_path):
    deck = tmp_path / "long.sp"
    deck.write_text(RC_DECK.format(name="long", stop="1m"))
    run = model_bench.start(deck, tmp_path, "long.raw")
    model_bench.stop([run])
    assert run[0].poll() is not None
    with pytest.raises(MeasurementError, match="long.sp failed"):
        model_bench.finish(run)
