"""Figures of the Sarp benches, read from the run folder that signoff gives."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from sarp import MeasurementError, feedthrough, linearity, noise, power, samples, settling, spectrum, stress
from sarp import pedestal as pedestal_step
from sarp.rawfile import read_raw

BOLTZMANN = 1.380649e-23
FULL_SCALE = 1.0
GATE_OFF = 0.5
PAIR_SCHEMATIC = Path("spice/sarp_pair.spice")
POWERED = 110e-9  # stress bench: the supply ramp ends at 100 ns
SOURCES = ("v(sp)", "v(sn)")
# stress bench: the step run's triggers and their delays after trk rises
STEP_TRIGGERS = (("stepa", 0.0), ("stepb", 1e-9), ("stepc", 5e-9))
STAIRCASE = [-FULL_SCALE + 2 * FULL_SCALE * k / 7 for k in range(8)]


class Run:
    """One run folder and its corner."""

    def __init__(self, folder=None):
        folder = folder or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasurementError("SIGNOFF_DIR is not set, so there is no run folder to read")
        self.folder = Path(folder)
        self.vdd = _environment_number("SIGNOFF_VDD")

    def raw(self, name, vectors, plot=None):
        return read_raw(self.folder / name, vectors, plot)

    def held(self, name, period, after=0.0, still=()):
        """Differential top-plate values read in every hold that starts after a time, as the SAR reads them.

        The waves named in still must not move during a read.
        """
        data = self.raw(name, ["v(topp)", "v(topn)", "v(hold)"] + list(still))
        kept = data["time"] >= after
        read_delay, window = 0.2 * period, 0.05 * period
        return samples.held_samples(
            data["time"][kept], (data["v(topp)"] - data["v(topn)"])[kept], data["v(hold)"][kept],
            self.vdd / 2, read_delay, window, still=[data[name][kept] for name in still])


def _environment_number(name):
    text = os.environ.get(name)
    if text is None:
        raise MeasurementError(f"{name} is not set")
    try:
        return float(text)
    except ValueError:
        raise MeasurementError(f"{name} is {text!r}, not a number") from None


def _count(values, expected, what):
    if len(values) != expected:
        raise MeasurementError(f"{what}: found {len(values)} samples, expected {expected}")
    return values


def print_figure(name, value, digits=6):
    value = float(value)
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    print(f"{name} = {value:.{digits}g}")


def function(run):
    held = _count(run.held("function.raw", 20e-9, still=SOURCES), 9, "function")
    fit = linearity.line_fit(STAIRCASE, held[1:])
    print_figure("error_uv", abs(fit.worst_residual) * 1e6)
    print_figure("gain", fit.gain)
    print_figure("offset_mv", fit.offset * 1e3)

    names = ["v(hold)", "v(xdut.pre)"] + [f"v(xdut.xpair.xbs{side}.{node})" for side in "pn" for node in ("gate", "cbb")]
    data = run.raw("function.raw", names)
    print_figure("hold_margin_ps", hold_margin(
        data["time"], data["v(hold)"], np.maximum(data["v(xdut.xpair.xbsp.gate)"], data["v(xdut.xpair.xbsn.gate)"]),
        run.vdd) * 1e12)

    precharge = data["v(xdut.pre)"] > run.vdd / 2
    if not precharge.any():
        raise MeasurementError("pre never rises")
    bottom = np.maximum(data["v(xdut.xpair.xbsp.cbb)"], data["v(xdut.xpair.xbsn.cbb)"])
    print_figure("cbb_pre_mv", 1e3 * bottom[precharge].max())


def hold_margin(time, hold, gate, vdd):
    """Least time from both gates falling below GATE_OFF to hold rising through 0.1 VDD."""
    rises = samples.edges(time, hold, 0.1 * vdd, rising=True)
    falls = samples.edges(time, gate, GATE_OFF, rising=False)
    margins = []
    for rise in rises:
        near = falls[np.abs(falls - rise) < 5e-9]
        if near.size != 1:
            raise MeasurementError(f"hold rising at {rise:.4g} s has {near.size} gate turn-offs within 5 ns")
        margins.append(rise - near[0])
    return min(margins)


def sfdr_record(run, period=20e-9, name="sfdr"):
    """Spectrum of the 64 held samples after the two warm-up periods."""
    held = _count(run.held(f"{name}.raw", period), 66, name)[2:]
    return spectrum.sfdr(held, coherent=True)


def sfdr(run, period=20e-9, name="sfdr"):
    result = sfdr_record(run, period, name)
    print_figure("sfdr_db", result.sfdr_db)
    print_figure("spur_bin", result.spur_bin)
    if result.harmonic is not None:
        print_figure("spur_harmonic", result.harmonic)


def sfdr100(run):
    sfdr(run, 10e-9, "sfdr100")


def vgs(run):
    names = ["v(inp)", "v(inn)", "v(botp)", "v(botn)", "v(xdut.xpair.xbsp.gate)", "v(xdut.xpair.xbsn.gate)", "v(xdut.smp)"]
    data = run.raw("vgs.raw", names)
    # The first edge follows the power-up from uic, with CB charged by one
    # precharge from 0 V, and is left out as in pair_vgs.
    instants = _count(samples.edges(data["time"], data["v(xdut.smp)"], run.vdd / 2, rising=False), 42, "vgs")[1:]
    values, inputs = main_vgs(data, instants, "v(xdut.xpair.xbs{side}.gate)")
    least = int(np.argmin(values))
    print_figure("ratio_min", values[least] / run.vdd)
    print_figure("vin_at_min", inputs[least])
    print_figure("step_mv", 1e3 * np.max(np.diff(np.sort(inputs))))


def pair_vgs(run):
    names = ["v(inp)", "v(inn)", "v(botp)", "v(botn)", "v(xdut.xbsp.gate)", "v(xdut.xbsn.gate)",
             "v(smp)", "v(trk)", "v(pre)"]
    ratio, vin = pair_vgs_figures(run.raw("pair_vgs.raw", names), run.vdd)
    print_figure("ratio_min", ratio)
    print_figure("vin_at_min", vin)


def pair_vgs_figures(data, vdd):
    """Least main-switch VGS over VDD at the smp edges after the first, and the input there.

    Every edge must fall in track, with trk high and pre low.
    """
    time = data["time"]
    instants = _count(samples.edges(time, data["v(smp)"], vdd / 2, rising=False), 4, "pair_vgs")[1:]
    tracking = ((samples.sample_at(time, data["v(trk)"], instants) > 0.9 * vdd)
                & (samples.sample_at(time, data["v(pre)"], instants) < 0.1 * vdd))
    if not tracking.all():
        raise MeasurementError(f"pair_vgs: smp falls at {instants[~tracking][0]:.6g} s outside the track phase")
    values, inputs = main_vgs(data, instants, "v(xdut.xbs{side}.gate)")
    least = int(np.argmin(values))
    return values[least] / vdd, inputs[least]


def main_vgs(data, instants, gate):
    """Each side's main-switch VGS at the instants, from its gate to the higher of input and bottom plate."""
    values, inputs = [], []
    for side in "pn":
        at = {name: samples.sample_at(data["time"], data[name], instants)
              for name in (gate.format(side=side), f"v(in{side})", f"v(bot{side})")}
        source = at[f"v(in{side})"]
        values.append(at[gate.format(side=side)] - np.maximum(source, at[f"v(bot{side})"]))
        inputs.append(source)
    return np.concatenate(values), np.concatenate(inputs)


def settling_figures(run):
    held = _count(run.held("settling.raw", 20e-9, still=SOURCES), 11, "settling")
    gain = (held[6] - held[2]) / (2 * FULL_SCALE)
    rising = settling.settling_error(held, 3, 6) / gain * 1e6
    falling = settling.settling_error(held, 7, 10) / gain * 1e6
    print_figure("error_uv", max(abs(rising), abs(falling)))
    print_figure("rising_uv", rising)
    print_figure("falling_uv", falling)

    names = ["v(topp)", "v(topn)", "v(botp)", "v(botn)", "v(sp)", "v(sn)", "v(xdut.smp)"]
    data = run.raw("settling.raw", names)
    instants = _count(samples.edges(data["time"], data["v(xdut.smp)"], run.vdd / 2, rising=False),
                      11, "settling sampling edges")
    track = settling.track_error(data["time"], *(data[name] for name in names[:6]), instants)
    print_figure("track_error_uv", 1e6 * np.abs(track[[3, 7]]).max())


def front_end_parts(run):
    """Kit devices and junctions of the front end in the run's netlist, with schematic names, and the
    nodes that they read."""
    texts = [(run.folder / "run.sp").read_text(), (run.folder / "cells.spice").read_text()]
    names = stress.schematic_names(texts, stress.read_cells(PAIR_SCHEMATIC), "sarp_pair")
    devices = [device for device in stress.flatten(texts, names=names) if device.name.startswith("xdut.")]
    junctions = [junction for junction in stress.junctions(texts, names=names)
                 if junction.name.startswith("xdut.")]
    if not devices:
        raise MeasurementError("no device of the front end found in the netlist")
    return devices, junctions, stress.nodes(devices + junctions)


def device_stress(run, parts, raw_name, extra=()):
    """Margins of every device of the front end over one raw file, and the waves behind them."""
    devices, _, node_names = parts
    data = run.raw(raw_name, node_names + list(extra))
    voltages = {name: data[name] for name in node_names}
    voltages["time"] = data["time"]
    return stress.margins(devices, voltages, run.vdd), voltages, data


def check_steps(data, vdd):
    """Each trigger of the step run must rise once, at its delay after a rise of trk."""
    time = data["time"]
    trk_rises = samples.edges(time, data["xdut.trk"], vdd / 2, rising=True)
    for name, delay in STEP_TRIGGERS:
        try:
            rises = samples.edges(time, data[name], 0.5, rising=True)
        except MeasurementError as error:
            raise MeasurementError(f"{name}: {error}") from None
        if rises.size != 1 or data[name][-1] < 0.5:
            raise MeasurementError(f"{name} rose {rises.size} times and ends at {data[name][-1]:.3g}, "
                                   "not once and high")
        before = trk_rises[trk_rises < rises[0]]
        if before.size == 0 or not delay < rises[0] - before[-1] < delay + 0.2e-9:
            raise MeasurementError(f"{name} rises at {rises[0]:.4g} s, not {delay * 1e9:g} ns after trk rises")


def top_over(data, vdd):
    """Highest top plate above VDD after the supply ramp while rst is high, and at any time."""
    time, top = data["time"], np.maximum(data["topp"], data["topn"])
    powered = time > POWERED
    reset = powered & (data["xdut.rst"] > vdd / 2)
    if not reset.any():
        raise MeasurementError("rst never rises after the supply ramp")
    return top[reset].max() - vdd, top[powered].max() - vdd


def print_junction(figure, label, bias):
    worst = bias.worst
    print_figure(figure, bias.forward_mv)
    print(f"{label}: {worst.junction.name} {worst.junction.terminal} {worst.forward:.4f} V "
          f"at {worst.time * 1e9:.2f} ns")


def stress_figures(run):
    parts = front_end_parts(run)
    junctions = parts[1]
    main, voltages, data = device_stress(run, parts, "stress.raw", ["topp", "topn", "hold", "xdut.rst"])
    steps, step_voltages, step_data = device_stress(
        run, parts, "stress_step.raw", ["topp", "topn", "xdut.trk", "xdut.rst"] + [name for name, _ in STEP_TRIGGERS])
    check_steps(step_data, run.vdd)

    # The rating rows hold over both runs
    results = (("main", main), ("step", steps))
    for rating in ("lv", "hv"):
        margins = {label: getattr(result, f"{rating}_margin_mv") for label, result in results}
        print_figure(f"{rating}_margin_mv", min(margins.values()))
        for label, result in results:
            entry = getattr(result, rating)
            print_figure(f"{rating}_{label}_mv", margins[label])
            print(f"{rating} worst, {label} run: {entry.device.name} {entry.pair} {entry.largest:.4f} V "
                  f"at {entry.time * 1e9:.2f} ns")

    # The junction and top-plate rows read the main run: the whole record,
    # supply ramp included, and the part after the ramp, where the circuit
    # runs at its supply
    print_junction("junction_forward_mv", "junction worst", stress.forward_bias(junctions, voltages))
    print_junction("junction_operating_mv", "operating junction worst",
                   stress.forward_bias(junctions, voltages, POWERED))

    # With the input stepping in hold only, a top plate above VDD reaches a
    # device's rating only while rst holds the strong reset switch on. Later in
    # track and after smp falls the plate follows the input and stresses no
    # device.
    reset, powered = top_over(data, run.vdd)
    print_figure("top_over_mv", 1e3 * reset)
    print_figure("top_track_over_mv", 1e3 * powered)
    held = (data["time"] > POWERED) & (data["hold"] > run.vdd / 2)
    if not held.any():
        raise MeasurementError("no hold phase after the supply ramp")
    print_figure("top_hold_min", np.minimum(data["topp"], data["topn"])[held].min())

    # The same readings of the step run, printed beside the rows
    print_junction("step_junction_mv", "step run junction worst",
                   stress.forward_bias(junctions, step_voltages, POWERED))
    reset, powered = top_over(step_data, run.vdd)
    print_figure("step_top_over_mv", 1e3 * reset)
    print_figure("step_top_track_over_mv", 1e3 * powered)


def noise_figures(run):
    ac = run.raw("noise_ac.raw", ["v(ncap)", "i(vctest)"])
    frequency, gain = ac["frequency"], np.abs(ac["v(ncap)"])
    below = np.flatnonzero(gain < gain[0] / math.sqrt(2))
    if below.size == 0:
        raise MeasurementError("the track bandwidth lies beyond the AC sweep")
    bandwidth = frequency[below[0]]
    current = np.interp(1e6, frequency, ac["i(vctest)"].imag)
    capacitance = abs(current) / (2 * math.pi * 1e6)

    spectrum_data = run.raw("noise.raw", ["onoise_spectrum"])
    sampled = noise.integrate(spectrum_data["frequency"], spectrum_data["onoise_spectrum"],
                              spectrum_data["frequency"][0], 100 * bandwidth)
    kelvin = _environment_number("SIGNOFF_TEMP") + 273.15
    print_figure("sampled_uv", sampled * 1e6)
    print_figure("ktc_uv", math.sqrt(2 * BOLTZMANN * kelvin / capacitance) * 1e6)
    print_figure("ctotal_ff", capacitance * 1e15)
    print_figure("bandwidth_ghz", bandwidth * 1e-9)
    print("note: the sampled noise is an estimate from .noise, integrated to 100 times the track bandwidth")


def pedestal(run):
    names = [f"v({plate}{side})" for side in "pn" for plate in ("top", "bot")]
    data = run.raw("pedestal.raw", names + ["v(xdut.smp)", "v(xdut.trk)", "v(hold)"])
    time = data["time"]
    smp_falls = _count(samples.edges(time, data["v(xdut.smp)"], run.vdd / 2, rising=False), 3,
                       "pedestal smp edges")
    trk_falls = _count(samples.edges(time, data["v(xdut.trk)"], run.vdd / 2, rising=False), 3,
                       "pedestal trk edges")
    before, after = smp_falls[2] - 50e-12, trk_falls[2] - 20e-12
    if after <= smp_falls[2]:
        raise MeasurementError("trk falls before smp, the sampling lead is negative")

    steps = {}
    for side in "pn":
        values = []
        for plate in ("top", "bot"):
            wave = data[f"v({plate}{side})"]
            held = _count(samples.held_samples(time, wave, data["v(hold)"], run.vdd / 2, 4e-9, 1e-9), 3,
                          "pedestal holds")
            values.append([*samples.sample_at(time, wave, [before, after]), held[2]])
        steps[side] = pedestal_step.held_step(*values)
    print_figure("diff_uv", (steps["p"] - steps["n"]) * 1e6)
    print_figure("common_mv", (steps["p"] + steps["n"]) / 2 * 1e3)


def power_figures(run):
    data = run.raw("power.raw", ["i(vdd)"])
    print_figure("total_uw", power.average_power(data["time"], data["i(vdd)"], run.vdd, 45e-9, 245e-9) * 1e6)


def startup_figures(run):
    held = run.held("startup.raw", 20e-9, after=200e-9)
    print_figure("cycles", settling.startup_cycles(held, 1e-3))
    print_figure("samples", held.size)


def feedthrough_figures(run):
    data = run.raw("feedthrough.raw", ["v(topp)", "v(topn)", "v(sp)", "v(sn)"])
    time = data["time"]
    window = time > 60e-9
    frequency = 24.609375e6
    held = feedthrough.tone_amplitude(time[window], (data["v(topp)"] - data["v(topn)"])[window], frequency)
    source = feedthrough.tone_amplitude(time[window], (data["v(sp)"] - data["v(sn)"])[window], frequency)
    print_figure("ft_db", 20 * math.log10(held / source))


def cdac(run):
    data = run.raw("cdac.raw", ["v(topp)", "v(topn)", "v(hold)"])
    time = data["time"]
    held = (time > 30e-9) & (data["v(hold)"] > run.vdd / 2)
    if not held.any():
        raise MeasurementError("no hold phase with bit trials")
    highest = np.maximum(data["v(topp)"], data["v(topn)"])[held].max()
    print_figure("top_margin_mv", 1e3 * (run.vdd - highest))
    print_figure("top_max", highest)


BENCHES = {
    "function": function,
    "sfdr": sfdr,
    "sfdr100": sfdr100,
    "vgs": vgs,
    "pair_vgs": pair_vgs,
    "settling": settling_figures,
    "stress": stress_figures,
    "noise": noise_figures,
    "pedestal": pedestal,
    "power": power_figures,
    "startup": startup_figures,
    "feedthrough": feedthrough_figures,
    "cdac": cdac,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m sarp.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]](Run())
    except (MeasurementError, OSError) as error:
        print(f"error: {argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
