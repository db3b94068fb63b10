"""Model bench: fit the real-number model at one corner and hold its SFDR against the transistors'."""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from sarp import MeasurementError, model, spectrum
from sarp.post import Run, print_figure, sfdr_record

ROOT = Path(__file__).resolve().parent.parent
RAMP_DECK = ROOT / "model" / "fit_ramp.sp"
SFDR_DECK = ROOT / "benches" / "sfdr.sp"
MODEL_SOURCES = [ROOT / "model" / "sarp_frontend.sv", ROOT / "model" / "sarp_frontend_tb.sv"]
SOURCE_RESISTANCE = 25.0
SFDR_FREQUENCY = 24.21875e6
SFDR_AMPLITUDE = 0.5
SFDR_COUNT = 64
SWEEP_VDS = 1e-3
SWEEP_STEP = 0.02
SWEEP_VGS = (0.0, 1.6)
CAP_FREQUENCY = 1e6


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set: run this through signoff")
    return value


def compose(body, target, header, netlist):
    """A deck of the bench's title, the corner's models and cells, then the bench's own lines."""
    try:
        lines = Path(body).read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"{body}: {error}") from None
    if not lines:
        raise MeasurementError(f"{body} is empty")
    text = [lines[0], f".include {header}", f".include {netlist}"] + lines[1:]
    Path(target).write_text("\n".join(text) + "\n")
    return target


def start(deck, folder, product):
    """Start one deck in batch mode and return at once; finish waits for it."""
    log = Path(folder) / (Path(deck).stem + ".log")
    product = Path(folder) / product
    if product.exists():
        product.unlink()
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle,
                                   stderr=subprocess.STDOUT)
    return process, Path(deck), log, product


def finish(run):
    """Wait for a deck that start began; the run fails without its product file."""
    process, deck, log, product = run
    status = process.wait()
    text = log.read_text(errors="replace")
    problems = [line for line in text.splitlines()
                if re.match(r"\s*(error|fatal)", line, re.IGNORECASE) or "simulation(s) aborted" in line]
    if status != 0 or problems or not product.is_file() or product.stat().st_size == 0:
        detail = problems[0] if problems else f"exit status {status}"
        raise MeasurementError(f"{deck.name} failed ({detail}); see {log}")
    return product


def stop(runs):
    """End the runs still going, after a failure elsewhere."""
    for process, *_ in runs:
        if process.poll() is None:
            process.kill()
            process.wait()


def ngspice(deck, folder, product):
    """Run one deck in batch mode; the run fails without its product file."""
    return finish(start(deck, folder, product))


def main_switch(netlist_text, side):
    """The main switch's devices of one side, with their terminals renamed d g s 0."""
    pattern = re.compile(rf"^(X\S+) (?:in{side} xbs{side}_gate bot{side}|bot{side} xbs{side}_gate in{side}) vss "
                         r"(sg13_lv_nmos\b.*)$", re.IGNORECASE | re.MULTILINE)
    devices = [f"{name} d g s 0 {rest}" for name, rest in pattern.findall(netlist_text)]
    if not devices:
        # schematic netlist: the bootstrap's xmain
        block = re.search(r"^\.subckt sarp_bootstrap .*?^\.ends", netlist_text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        line = re.search(r"^xmain \S+ \S+ \S+ \S+ (sg13_lv_nmos\b.*?)(?:;.*)?$", block.group(0) if block else "",
                         re.MULTILINE | re.IGNORECASE)
        if not line:
            raise MeasurementError(f"no main switch of side {side} in the netlist")
        devices = [f"xmain d g s 0 {line.group(1).strip()}"]
    return devices


def switch_sweep(folder, header, netlist, vdd):
    """Conductance of each side's main switch over input and VGS, both sides averaged."""
    text = Path(netlist).read_text()
    tables = []
    for side in "pn":
        deck = Path(folder) / f"switch_{side}.sp"
        product = f"switch_{side}.txt"
        deck.write_text("\n".join([
            f"Sarp model fit: main switch of side {side}, {SWEEP_VDS * 1e3:g} mV across, over input and VGS",
            f".include {header}",
            "vs s 0 0",
            f"vds d s {SWEEP_VDS}",
            "vgs g s 1",
            *main_switch(text, side),
            ".control",
            "set num_threads=1",
            f"dc vs 0 {vdd:.6g} {SWEEP_STEP} vgs {SWEEP_VGS[0]} {SWEEP_VGS[1]} {SWEEP_STEP}",
            f"wrdata {product} i(vds)",
            ".endc",
            ".end",
        ]) + "\n")
        ngspice(deck, folder, product)
        vin, current = model.read_sweep(Path(folder) / product)
        tables.append(current)
    if tables[0].shape != tables[1].shape:
        raise MeasurementError("the two sides' switch sweeps differ in size")
    vgs = np.linspace(*SWEEP_VGS, tables[0].shape[0])
    if not np.isclose(vgs[1] - vgs[0], SWEEP_STEP):
        raise MeasurementError(f"switch sweep has {tables[0].shape[0]} VGS steps, expected a {SWEEP_STEP} V step")
    return vin, vgs, (tables[0] + tables[1]) / 2


def array_capacitance(folder, header, netlist):
    """Cs of one sampling array at the corner, from a small-signal run."""
    deck = Path(folder) / "array.sp"
    deck.write_text("\n".join([
        "Sarp model fit: capacitance of one sampling array",
        f".include {header}",
        f".include {netlist}",
        "vtop top 0 dc 0 ac 1",
        "xarray top 0 sarp_caparray",
        ".control",
        "set num_threads=1",
        f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}",
        "print -imag(i(vtop)) > array.txt",
        ".endc",
        ".end",
    ]) + "\n")
    ngspice(deck, folder, "array.txt")
    numbers = re.findall(r"=\s*([-+0-9.eE]+)\s*$", (Path(folder) / "array.txt").read_text(), re.MULTILINE)
    if len(numbers) != 1:
        raise MeasurementError("array.txt holds no single current")
    capacitance = float(numbers[0]) / (2 * np.pi * CAP_FREQUENCY)
    if not 0.5e-12 < capacitance < 2e-12:
        raise MeasurementError(f"array capacitance {capacitance:.4g} F lies outside 0.5 to 2 pF")
    return capacitance


def pwl(node, points):
    """A PWL source on node, a few points to a line."""
    pairs = [f"{time:.9g} {value:.6g}" for time, value in points]
    lines = [f"v{node} {node} 0 pwl("]
    for start in range(0, len(pairs), 6):
        lines.append("+ " + " ".join(pairs[start:start + 6]))
    lines.append("+ )")
    return lines


def slew_deck(folder, header, netlist, vdd):
    """The slew run, whose input crosses each level at a set slew as smp falls."""
    pairs = model.slew_pairs(vdd)
    points = model.slew_source(pairs, vdd)
    deck = Path(folder) / "fit_slew.sp"
    deck.write_text("\n".join([
        "Sarp model fit: the input crosses each level at up to 80 mV/ns as smp falls",
        f".include {header}",
        f".include {netlist}",
        "vdd vdd 0 {vdd}",
        "vaux vaux 0 {vdd}",
        "vclk sclk 0 pulse(0 {vdd} 5n 50p 50p 9.95n 20n)",
        *pwl("sp", points),
        *pwl("sn", [(time, vdd - value) for time, value in points]),
        "vdacp dacp 0 0",
        "vdacn dacn 0 0",
        ".include benches/fixture.spice",
        ".options method=gear reltol=1e-4 rshunt=1e12 klu",
        ".control",
        "set num_threads=1",
        "save " + " ".join(model.SLEW_VECTORS),
        f"tran 20p {(len(pairs) + 1) * model.PERIOD + 10e-9:.6g} 0 50p",
        "write fit_slew.raw",
        ".endc",
        ".end",
    ]) + "\n")
    return deck


def slew_records(folder, vdd):
    """Both sides' held samples of the slew run."""
    pairs = model.slew_pairs(vdd)
    data = Run(folder).raw("fit_slew.raw", model.SLEW_VECTORS)
    slew = [model.slew_records(data, vdd, side) for side in "pn"]
    if any(side["u"].size != len(pairs) for side in slew):
        raise MeasurementError(f"the slew run holds {slew[0]['u'].size} samples, expected {len(pairs)}")
    return slew


def fit(folder, header, netlist, vdd, temperature):
    """Every parameter of the corner, from the ramp and slew runs, the switch sweep and the array.

    The ramp and the slew run go at the same time, as two single-threaded ngspice runs.
    """
    runs = [start(compose(RAMP_DECK, Path(folder) / "fit_ramp.sp", header, netlist), folder, "fit_ramp.raw"),
            start(slew_deck(folder, header, netlist, vdd), folder, "fit_slew.raw")]
    try:
        raw = finish(runs[0])
        finish(runs[1])
    finally:
        stop(runs)
    data = Run(folder).raw(raw.name, model.RAMP_VECTORS)
    edges = model.phase_edges(data, vdd)
    positive, negative = model.ramp_records(data, vdd, "p", edges), model.ramp_records(data, vdd, "n", edges)
    gate = model.fit_gate(positive, negative)
    slew = slew_records(folder, vdd)
    vin, vgs, current = switch_sweep(folder, header, netlist, vdd)
    switch = model.fit_switch(vin, vgs, current, SWEEP_VDS, gate["vgs_final"])
    cs = array_capacitance(folder, header, netlist)
    return model.fit_corner(positive, negative, edges, slew, vdd, temperature, cs, gate, switch)


def run_model(folder, parameters, frequency=SFDR_FREQUENCY, amplitude=SFDR_AMPLITUDE, count=SFDR_COUNT,
              name="held_model.txt"):
    """Held differential samples of the model on a coherent sine."""
    folder = Path(folder)
    (folder / "sarp_parameters.svh").write_text(
        "// Generated by sarp/model_bench.py from the fit of this run folder\n"
        + model.svh(parameters, SOURCE_RESISTANCE))
    binary = folder / "sarp_frontend_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(binary)]
                              + [str(source) for source in MODEL_SOURCES], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasurementError(f"iverilog failed: {compiled.stderr.strip()[:500]}")
    output = folder / name
    if output.exists():
        output.unlink()
    ran = subprocess.run(["vvp", "-n", str(binary), f"+frequency={frequency!r}", f"+amplitude={amplitude!r}",
                          f"+count={count}", f"+output={output}"], capture_output=True, text=True)
    if ran.returncode != 0 or "error" in ran.stdout.lower():
        raise MeasurementError(f"vvp failed: {(ran.stdout + ran.stderr).strip()[:500]}")
    return model.read_held(output, count)


def start_transistor_sfdr(folder, header, netlist):
    """The sfdr bench's deck on the transistors of this corner, started beside the fit."""
    return start(compose(SFDR_DECK, Path(folder) / "sfdr.sp", header, netlist), folder, "sfdr.raw")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fit-only", action="store_true",
                        help="fit and run the model, but leave out the transistors' SFDR run")
    arguments = parser.parse_args(argv)
    try:
        folder = environment("SIGNOFF_DIR")
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        vdd = float(environment("SIGNOFF_VDD"))
        temperature = float(environment("SIGNOFF_TEMP"))
    except (MeasurementError, ValueError) as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1

    # The transistors' SFDR run is the longest, so it goes beside the fit
    runs = []
    try:
        if not arguments.fit_only:
            runs.append(start_transistor_sfdr(folder, header, netlist))
        parameters = fit(folder, header, netlist, vdd, temperature)
        (Path(folder) / "model_parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
        modelled = spectrum.sfdr(run_model(folder, parameters), coherent=True)
        transistors = None
        if runs:
            finish(runs[0])
            transistors = sfdr_record(Run(folder))
    except (MeasurementError, OSError, ValueError) as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1
    finally:
        stop(runs)

    if transistors is not None:
        print_figure("sfdr_error_db", model.error_db(modelled.sfdr_db, transistors.sfdr_db))
    print_figure("model_sfdr_db", modelled.sfdr_db)
    print_figure("model_spur_bin", modelled.spur_bin)
    if transistors is not None:
        print_figure("transistor_sfdr_db", transistors.sfdr_db)
        print_figure("transistor_spur_bin", transistors.spur_bin)
    print_figure("fit_vgs_at_vdd", model.polyval(parameters["vgs_final"], vdd) / vdd)
    for name, value in model.printable(parameters):
        print_figure(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
