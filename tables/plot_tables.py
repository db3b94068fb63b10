#!/usr/bin/env python3
"""Plots of the sizing tables for the design notes."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "tables"
PLOTS = ROOT / "doc" / "plots"
MAX_BYTES = 60_000
CORNER_STYLE = {"typical": "-", "slow_cold": "--"}


class PlotError(Exception):
    pass


def read_table(name):
    path = TABLES / name
    if not path.is_file():
        raise PlotError(f"missing table {path}, run make tables")
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        raise PlotError(f"{path} has no rows")
    converted = []
    for row in rows:
        entry = {}
        for key, value in row.items():
            try:
                entry[key] = float(value)
            except ValueError:
                entry[key] = value
        converted.append(entry)
    return converted


def save(figure, name):
    path = PLOTS / name
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise PlotError(f"{path} is {size} bytes, above {MAX_BYTES}")
    return path


def plot_ron_vs_vin():
    rows = read_table("ron_vs_vin.csv")
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner, style in CORNER_STYLE.items():
        fractions = sorted({r["vgs_vdd"] for r in rows if r["corner"] == corner})
        for color, fraction in zip(["C0", "C1", "C2"], fractions):
            points = [r for r in rows if r["corner"] == corner and r["vgs_vdd"] == fraction]
            axes.plot([r["vin_v"] for r in points], [r["ron_w_ohm_um"] for r in points],
                      style, color=color, label=f"{corner}, VGS = {fraction:g} VDD")
    axes.set_xlabel("Vin (V)")
    axes.set_ylabel("Ron * W (ohm um)")
    axes.set_title("sg13_lv_nmos, L = 0.13 um, bulk at 0 V, source at Vin")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    return save(figure, "ron_vs_vin.png")


def plot_gmid():
    rows = read_table("gmid_lv_nmos_typical.csv")
    figure, axes = plt.subplots(figsize=(6, 4))
    for length in [0.13, 0.25, 0.5, 1, 2, 10]:
        points = [r for r in rows if r["l_um"] == length]
        if not points:
            raise PlotError(f"gmid_lv_nmos_typical.csv has no rows at L = {length} um")
        axes.semilogx([r["id_w_ua_um"] for r in points], [r["gm_id_per_v"] for r in points],
                      label=f"L = {length:g} um")
    axes.set_xlim(1e-4, 1e3)
    axes.set_xlabel("ID/W (uA/um)")
    axes.set_ylabel("gm/ID (1/V)")
    axes.set_title("sg13_lv_nmos, typical, VDS = 0.6 V")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    return save(figure, "gmid_lv_nmos.png")


def plot_vth():
    rows = read_table("vth_vs_l.csv")
    figure, axes = plt.subplots(figsize=(6, 4))
    for color, device in zip(["C0", "C3"], ["lv_nmos", "lv_pmos"]):
        for corner, style in CORNER_STYLE.items():
            points = [r for r in rows if r["device"] == device and r["corner"] == corner]
            axes.semilogx([r["l_um"] for r in points], [abs(r["vth_cc_lin_v"]) for r in points],
                          style, marker="o", markersize=3, color=color,
                          label=f"{device}, {corner}")
    axes.set_xlabel("L (um)")
    axes.set_ylabel("|Vth| (V)")
    axes.set_title("Threshold at 100 nA W/L (NMOS), 40 nA W/L (PMOS), |VDS| = 50 mV",
                   fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    return save(figure, "vth_vs_l.png")


def main():
    PLOTS.mkdir(parents=True, exist_ok=True)
    try:
        written = [plot_ron_vs_vin(), plot_gmid(), plot_vth()]
    except PlotError as failure:
        print(f"plot_tables.py: FAILED: {failure}", file=sys.stderr)
        sys.exit(1)
    for path in written:
        print(f"plot_tables.py: wrote {path.relative_to(ROOT)} ({path.stat().st_size} bytes)")


if __name__ == "__main__":
    main()
