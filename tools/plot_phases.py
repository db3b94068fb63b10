"""Plot the phase waveforms of the phases bench over two clock periods at typical."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sarp import MeasurementError  # noqa: E402
from sarp.rawfile import read_raw  # noqa: E402
from sarp.runs import bench_source, setting, supply  # noqa: E402

PHASES = ("smp", "rst", "pre", "trk", "hld", "hold")
PERIOD = 20e-9
# the bench measures the period from its fifth clock rise, at 81 ns
FIRST_RISE = 1e-9
SHOWN = (3, 5)

MISSING = """\
{raw}: no such file. The phases bench measures its intervals with .meas and
writes no waveforms. The smallest change is to benches/phases.sp: add v(clk) to
its save line, and right after "tran 1p $&stop 0 5p" add

    if $rate = 50
      write phases.raw v(clk) v(pre) v(trk) v(smp) v(rst) v(hld) v(hold)
    end

then run the phases bench again at typical."""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder of signoff run signoff/sarp.toml")
    parser.add_argument("--name", required=True, help="name of the run in the label, for example R4")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--output", default=str(ROOT / "doc" / "plots" / "phases.png"))
    args = parser.parse_args()

    bench_run = Path(args.run) / "spec" / "phases" / args.corner
    raw = bench_run / "phases.raw"
    if not raw.is_file():
        print("error: " + MISSING.format(raw=raw), file=sys.stderr)
        return 1
    try:
        vdd = supply(bench_run)
        data = read_raw(raw, [f"v({phase})" for phase in PHASES])
        try:
            clock = read_raw(raw, ["v(clk)"])["v(clk)"]
        except MeasurementError:
            clock = None
        source = bench_source(args.run, "phases")
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    start, stop = (FIRST_RISE + count * PERIOD - 2e-9 for count in SHOWN)
    shown = (data["time"] >= start) & (data["time"] <= stop)
    time_ns = data["time"][shown] * 1e9
    traces = ([("clk", clock)] if clock is not None else []) + [(phase, data[f"v({phase})"]) for phase in PHASES]

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for level, (name, wave) in enumerate(reversed(traces)):
        axes.plot(time_ns, level * 1.5 + wave[shown] / vdd, linewidth=1.2)
        axes.text(time_ns[0] - 0.4, level * 1.5 + 0.5, name, ha="right", va="center", fontsize=9)
    axes.set_yticks([])
    axes.set_xlim(time_ns[0], time_ns[-1])
    axes.set_xlabel("Time (ns)")
    axes.set_title(f"Phases at {args.corner}, {setting(bench_run)}", fontsize=9)
    axes.text(0.99, -0.2, f"phases bench, {source}, run {args.name}", transform=axes.transAxes,
              ha="right", fontsize=8)
    for side in ("left", "right", "top"):
        axes.spines[side].set_visible(False)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"{args.output}: phases at {args.corner}, {source}, run {args.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
