"""Plot the spectrum of the sfdr bench's held samples at its worst corner."""

import argparse
import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sarp import MeasurementError, spectrum  # noqa: E402
from sarp.post import Run  # noqa: E402
from sarp.runs import at_corner, bench_source, read_values, setting, supply  # noqa: E402

PERIOD = 20e-9
WARM_UP = 2
RECORD = 64


def worst_corner(folder):
    figures = [value for value in read_values(folder) if value.row == "sfdr"]
    if not figures:
        raise MeasurementError(f"{folder}: values.csv has no sfdr row")
    return min(figures, key=lambda value: value.value).where


def held_record(bench_run):
    # Run reads VDD from the environment, as signoff sets it for a post.
    os.environ["SIGNOFF_VDD"] = repr(supply(bench_run))
    held = Run(bench_run).held("sfdr.raw", PERIOD)
    if held.size != WARM_UP + RECORD:
        raise MeasurementError(f"{bench_run}: {held.size} held samples, expected {WARM_UP + RECORD}")
    return held[WARM_UP:]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder of signoff run signoff/sarp.toml")
    parser.add_argument("--name", required=True, help="name of the run in the label, for example R4")
    parser.add_argument("--corner", help="corner to plot instead of the worst")
    parser.add_argument("--output", default=str(ROOT / "doc" / "plots" / "sfdr_spectrum.png"))
    args = parser.parse_args()

    try:
        corner = args.corner or worst_corner(args.run)
        bench_run = Path(args.run) / "spec" / "sfdr" / corner
        record = held_record(bench_run)
        result = spectrum.sfdr(record, coherent=True)
        source = bench_source(args.run, "sfdr")
        listed = [value.value for value in read_values(args.run) if value.row == "sfdr" and at_corner(value.where, corner)]
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # The spectrum must give the figure that the run judged.
    if listed and abs(listed[0] - result.sfdr_db) > 0.01:
        print(f"error: SFDR from the held samples is {result.sfdr_db:.3f} dB, values.csv has {listed[0]:.3f} dB",
              file=sys.stderr)
        return 1

    # mean-square spectrum relative to the fundamental, rectangular window
    centred = record - record.mean()
    power = np.abs(np.fft.rfft(centred)) ** 2
    power[1:RECORD // 2] *= 2.0
    dbc = 10 * np.log10(np.maximum(power / power[result.fundamental_bin], 1e-30))
    frequency = np.arange(power.size) / (RECORD * PERIOD) / 1e6

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    bins = np.arange(1, power.size)
    axes.vlines(frequency[bins], -140, dbc[bins], color="tab:blue", linewidth=1.5)
    axes.plot(frequency[bins], dbc[bins], "o", color="tab:blue", markersize=3)
    spur = result.spur_bin
    spur_name = f"H{result.harmonic}" if result.harmonic else "largest spur"
    axes.annotate(f"{spur_name}, {dbc[spur]:.1f} dBc", (frequency[spur], dbc[spur]),
                  xytext=(-110, 12), textcoords="offset points", arrowprops={"arrowstyle": "->"})
    axes.set_ylim(-140, 5)
    axes.set_xlim(0, frequency[-1] + 0.5)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Power relative to the fundamental (dBc)")
    axes.set_title(f"Held samples, sfdr bench, {corner}: SFDR {result.sfdr_db:.1f} dB", fontsize=10)
    axes.text(0.02, 0.97, f"{setting(bench_run)}\n{RECORD} samples at {1e-6 / PERIOD:.0f} MS/s, "
              f"fin = {result.fundamental_bin}/{RECORD} fs\n"
              f"{source}, run {args.name}", transform=axes.transAxes, va="top", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"{args.output}: sfdr at {corner}, {result.sfdr_db:.2f} dB, {source}, run {args.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
