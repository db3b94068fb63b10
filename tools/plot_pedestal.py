"""Plot the histogram of the held pedestal over the mismatch seeds of the pedestal bench."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sarp import MeasurementError  # noqa: E402
from sarp.runs import bench_runs, bench_source, read_values, setting  # noqa: E402

FIGURE = re.compile(r"^diff_uv = (\S+)$", re.MULTILINE)
LIMITS = ROOT / "signoff" / "sarp.limits.toml"


def pedestal_limits():
    rows = [row for row in tomllib.loads(LIMITS.read_text())["spec"] if row["name"] == "pedestal"]
    return rows[0]["min"], rows[0]["max"]


def seed_pedestals(folder):
    """The differential pedestal of every seed, from the post log of each seed's run folder."""
    values = []
    for run in bench_runs(folder, "pedestal"):
        log = run / "post.log"
        found = FIGURE.findall(log.read_text()) if log.is_file() else []
        if len(found) != 1:
            raise MeasurementError(f"{log}: expected one diff_uv line, found {len(found)}")
        values.append(float(found[0]))
    return np.array(values)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder of signoff run signoff/sarp.toml")
    parser.add_argument("--name", required=True, help="name of the run in the label, for example R4")
    parser.add_argument("--output", default=str(ROOT / "doc" / "plots" / "pedestal_seeds.png"))
    args = parser.parse_args()

    try:
        pedestals = seed_pedestals(args.run)
        source = bench_source(args.run, "pedestal")
        listed = sorted(value.value for value in read_values(args.run) if value.row == "pedestal")
        where = setting(bench_runs(args.run, "pedestal")[0])
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # signoff takes the sample sigma, so ddof is 1. The seeds must give the run's own bounds.
    mean, sigma = pedestals.mean(), pedestals.std(ddof=1)
    bounds = [mean - 3 * sigma, mean + 3 * sigma]
    if len(listed) != 2 or not np.allclose(listed, bounds, atol=0.01):
        print(f"error: the seeds give {bounds[0]:.2f} to {bounds[1]:.2f} uV, values.csv has {listed}",
              file=sys.stderr)
        return 1

    low, high = pedestal_limits()
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.hist(pedestals, bins=np.arange(low, high + 1, 25), color="tab:blue", edgecolor="white")
    axes.axvline(mean, color="black", linewidth=1)
    for bound in bounds:
        axes.axvline(bound, color="black", linestyle="--", linewidth=1)
    for limit in (low, high):
        axes.axvline(limit, color="tab:red", linewidth=1.5)
    margin = 0.05 * (high - low)
    axes.set_xlim(low - margin, high + margin)
    axes.set_xlabel("Differential held pedestal (uV)")
    axes.set_ylabel("Seeds")
    axes.set_title(f"Pedestal bench, {pedestals.size} mismatch seeds: mean {mean:.0f} uV, sigma {sigma:.0f} uV",
                   fontsize=10)
    axes.text(0.07, 0.97, f"{where}\n{source}, run {args.name}\n\nmean (solid)\nmean ± 3 sigma (dashed)\n"
              f"limits {low:g} and {high:g} uV (red)", transform=axes.transAxes, va="top", fontsize=8)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"{args.output}: {pedestals.size} seeds, {bounds[0]:.1f} to {bounds[1]:.1f} uV, {source}, run {args.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
