"""ngspice runs and CSV output shared by the table sweeps."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "tables"
DEFAULT_BUILD = ROOT / "build" / "tables"
KIT = "ihp-sg13g2"
MAX_JOBS = 2

CORNERS = {
    "typical": {"process": "tt", "vdd": 1.2, "temp": 27},
    "slow_cold": {"process": "ss", "vdd": 1.08, "temp": -40},
}

# ngspice does not always set its exit code, so the log is scanned as well
LOG_FAILURES = re.compile(
    r"error|too small|abort|singular|unable|cannot|not found|fatal|interrupted",
    re.IGNORECASE,
)


class SweepError(Exception):
    pass


@dataclass
class Deck:
    name: str
    title: str
    netlist: list
    control: list
    # output file -> exact row count, or None where only a minimum applies
    outputs: dict = field(default_factory=dict)
    min_rows: int = 2


def corner_label(corner):
    c = CORNERS[corner]
    return f"{corner} ({c['process']}, {c['vdd']:g} V, {c['temp']:g} C)"


def kit_path():
    pdk_root = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
    kit = pdk_root / KIT
    needed = [
        kit / "libs.tech/ngspice/.spiceinit",
        kit / "libs.tech/ngspice/models/cornerMOSlv.lib",
        kit / "libs.tech/ngspice/models/cornerMOShv.lib",
        kit / "libs.tech/ngspice/osdi/psp103.osdi",
    ]
    missing = [str(p) for p in needed if not p.is_file()]
    if missing:
        raise SweepError("kit files missing: " + ", ".join(missing))
    return kit


def model_lines(corner, hv=False):
    models = kit_path() / "libs.tech/ngspice/models"
    section = "mos_" + CORNERS[corner]["process"]
    lines = [f".lib {models / 'cornerMOSlv.lib'} {section}"]
    if hv:
        lines.append(f".lib {models / 'cornerMOShv.lib'} {section}")
    lines.append(f".temp {CORNERS[corner]['temp']}")
    return lines


def fingers(width_um, finger_max_um=2.0):
    return max(1, math.ceil(width_um / finger_max_um - 1e-9))


def deck_text(deck):
    lines = [deck.title, *deck.netlist, "", ".control", "set num_threads=1",
             "set wr_singlescale", "set wr_vecnames", *deck.control,
             "echo sweep finished", ".endc", ".end", ""]
    return "\n".join(lines)


def read_wrdata(path, rows, min_rows):
    if not path.is_file():
        raise SweepError(f"missing output {path}")
    with open(path) as handle:
        header = handle.readline().split()
        data = []
        for number, line in enumerate(handle, start=2):
            if not line.strip():
                continue
            try:
                values = [float(v) for v in line.split()]
            except ValueError:
                raise SweepError(f"{path}:{number}: unparsed line {line.strip()!r}")
            if len(values) != len(header):
                raise SweepError(f"{path}:{number}: {len(values)} columns, "
                                 f"header has {len(header)}")
            data.append(values)
    data = np.array(data)
    if rows is not None and len(data) != rows:
        raise SweepError(f"{path}: {len(data)} rows, sweep has {rows}")
    if len(data) < min_rows:
        raise SweepError(f"{path}: only {len(data)} rows")
    if not np.all(np.isfinite(data)):
        raise SweepError(f"{path}: NaN or infinite values")
    return header, data


def run_deck(deck, build, kit):
    folder = build / deck.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(kit / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    (folder / "deck.cir").write_text(deck_text(deck))

    env = dict(os.environ, PDK=KIT, PDK_ROOT=str(kit.parent), OMP_NUM_THREADS="1")
    with open(folder / "ngspice.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, env=env,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    log_text = (folder / "ngspice.log").read_text(errors="replace")
    if status != 0:
        raise SweepError(f"{deck.name}: ngspice exit code {status}, see {folder}/ngspice.log")
    bad = [line for line in log_text.splitlines() if LOG_FAILURES.search(line)]
    if bad:
        raise SweepError(f"{deck.name}: ngspice reported '{bad[0].strip()}', "
                         f"see {folder}/ngspice.log")
    if "sweep finished" not in log_text:
        raise SweepError(f"{deck.name}: control block did not finish, see {folder}/ngspice.log")

    return {out: read_wrdata(folder / out, rows, deck.min_rows)
            for out, rows in deck.outputs.items()}


def run_decks(decks, build):
    if shutil.which("ngspice") is None:
        raise SweepError("ngspice is not on PATH")
    kit = kit_path()

    def attempt(deck):
        try:
            return run_deck(deck, build, kit)
        except SweepError as failure:
            return failure

    with ThreadPoolExecutor(MAX_JOBS) as pool:
        results = list(pool.map(attempt, decks))
    failures = [r for r in results if isinstance(r, SweepError)]
    if failures:
        raise SweepError("; ".join(str(f) for f in failures))
    return {deck.name: result for deck, result in zip(decks, results)}


def format_value(value):
    if isinstance(value, str):
        return value
    if isinstance(value, (int, np.integer)):
        return str(value)
    if not math.isfinite(value):
        raise SweepError(f"non-finite value {value} in a table row")
    return f"{value:.6g}"


def csv_table(name, script, corners, columns, rows, notes=()):
    """columns: (name, unit) pairs; rows: sequences in column order."""
    units = ", ".join(f"{col} [{unit}]" for col, unit in columns)
    corner_text = " and ".join(corner_label(c) for c in corners)
    first = (f"# Generated by tables/{script} (make tables) from the {KIT} kit models, "
             f"do not edit. Corner {corner_text}. Units: {units}")
    lines = [first, *(f"# {note}" for note in notes), ",".join(c for c, _ in columns)]
    for row in rows:
        if len(row) != len(columns):
            raise SweepError(f"{name}: row of {len(row)} values for {len(columns)} columns")
        lines.append(",".join(format_value(v) for v in row))
    return name, "\n".join(lines) + "\n"


def main_wrapper(script, body, subfolder):
    parser = argparse.ArgumentParser(prog=script)
    parser.add_argument("--build", type=Path, default=DEFAULT_BUILD,
                        help="scratch folder for decks and ngspice output")
    args = parser.parse_args()
    start = time.monotonic()
    build = (args.build / subfolder).resolve()
    try:
        if build == TABLES or TABLES in build.parents:
            raise SweepError(f"build folder {build} lies inside {TABLES}")
        if build.exists():
            shutil.rmtree(build)
        tables = body(build)
    except SweepError as failure:
        print(f"{script}: FAILED: {failure}", file=sys.stderr)
        sys.exit(1)

    # Tables are written only once every run of the script has passed its checks
    for name, text in tables:
        (TABLES / name).write_text(text)
        print(f"{script}: wrote tables/{name}")
    print(f"{script}: {time.monotonic() - start:.1f} s")
