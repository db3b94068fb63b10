"""Main-switch on-resistance and VGS at the end of track against the input, from the model bench's transistor runs."""

import argparse
import json
import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sarp import MeasurementError, model  # noqa: E402
from sarp.model_bench import SWEEP_VDS, SWEEP_VGS  # noqa: E402
from sarp.post import Run  # noqa: E402

CORNERS = ("typical", "slow", "fast", "slow_cold", "fast_hot")


def corner_curves(folder):
    parameters = json.loads((folder / "model_parameters.json").read_text())
    vdd = parameters["vdd"]
    os.environ["SIGNOFF_VDD"] = repr(vdd)
    data = Run(folder).raw("fit_ramp.raw", model.RAMP_VECTORS)
    edges = model.phase_edges(data, vdd)
    curves = []
    for side in "pn":
        records = model.ramp_records(data, vdd, side, edges)
        vin = model.column(records, "vin")
        order = np.argsort(vin)
        axis, current = model.read_sweep(folder / f"switch_{side}.txt")
        vgs_axis = np.linspace(*SWEEP_VGS, current.shape[0])
        vgs = model.column(records, "vgs")[order]
        conductance = np.abs(current) / SWEEP_VDS
        ron = [1.0 / np.interp(gate, vgs_axis, conductance[:, np.argmin(np.abs(axis - v))])
               for v, gate in zip(vin[order], vgs)]
        curves.append((vin[order], vgs, np.array(ron)))
    return vdd, curves


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="signoff run folder, e.g. build/signoff/sarp")
    parser.add_argument("--name", required=True, help="the run's name, as the datasheet cites it")
    parser.add_argument("--output", default="doc/plots/switch_vs_input.png")
    arguments = parser.parse_args()

    figure, (left, right) = plt.subplots(1, 2, figsize=(7.5, 3.6), dpi=100)
    try:
        for corner in CORNERS:
            vdd, curves = corner_curves(Path(arguments.run) / "spec" / "model" / corner)
            color = None
            for (vin, vgs, ron), style in zip(curves, ("-", ":")):
                label = corner if style == "-" else None
                line, = left.plot(vin, ron, linestyle=style, color=color, label=label)
                color = line.get_color()
                right.plot(vin / vdd, vgs / vdd, linestyle=style, color=color, label=label)
    except (MeasurementError, OSError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    left.set_xlabel("Input (V)")
    left.set_ylabel("Main-switch on-resistance (ohm)")
    right.axhline(0.85, color="black", linestyle="--", linewidth=1, label="0.85 VDD")
    right.set_xlabel("Input / VDD")
    right.set_ylabel("VGS at the sampling instant / VDD")
    for axis in (left, right):
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)
    figure.suptitle(f"Transistors, pair extracted: model bench ramp and switch sweep, run {arguments.name}"
                    " (solid: inp rising, dotted: inn falling)",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.output)
    print(f"{arguments.output}: run {arguments.name}, transistors, pair extracted")
    return 0


if __name__ == "__main__":
    sys.exit(main())
