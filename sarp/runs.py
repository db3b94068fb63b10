"""Reading a signoff run folder: its table of values, and what each bench run simulated."""

import csv
import math
import re
from dataclasses import dataclass
from pathlib import Path

from sarp import MeasurementError

VALUES_COLUMNS = ("row", "where", "value", "unit", "netlist")
EXTRACTED = re.compile(r"^\*\s*(\S+), extracted\b")
SUPPLY = re.compile(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", re.IGNORECASE)
SETTING = re.compile(r"^\*\s*run at (.+)$")


@dataclass(frozen=True)
class Value:
    """One line of spec/values.csv."""

    row: str
    where: str
    value: float
    unit: str
    netlist: str


def read_values(folder):
    """Every line of a run's spec/values.csv, in file order."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file, so the run has no table of values")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: unreadable ({error})") from None

    lines = list(csv.reader(text.splitlines()))
    if not lines or tuple(cell.strip() for cell in lines[0]) != VALUES_COLUMNS:
        raise MeasurementError(f"{path}: the first line must be {','.join(VALUES_COLUMNS)}")
    values = []
    for number, cells in enumerate(lines[1:], start=2):
        if not cells:
            continue
        if len(cells) != len(VALUES_COLUMNS):
            raise MeasurementError(f"{path}, line {number}: {len(cells)} fields, expected {len(VALUES_COLUMNS)}")
        row, where, text_value, unit, netlist = (cell.strip() for cell in cells)
        if not row or not where:
            raise MeasurementError(f"{path}, line {number}: no row name or no corner")
        try:
            value = float(text_value)
        except ValueError:
            raise MeasurementError(f"{path}, line {number}: value {text_value!r} of {row} is not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path}, line {number}: value of {row} is not finite")
        values.append(Value(row, where, value, unit, netlist))
    if not values:
        raise MeasurementError(f"{path}: holds no values")
    return values


def at_corner(where, corner):
    """Whether a values.csv location lies at a corner ("slow temp=125" does, "slow_cold" does not)."""
    return where == corner or where.startswith((corner + " ", corner + ","))


def bench_runs(folder, bench):
    """The run folders of one bench, one for each corner, condition and sample."""
    path = Path(folder) / "spec" / bench
    runs = sorted(run for run in path.glob("*")
                  if (run / "run.sp").is_file() or (run / "command.log").is_file()) if path.is_dir() else []
    if not runs:
        raise MeasurementError(f"{path}: no run folder of bench {bench}")
    return runs


def extracted_cells(bench_run):
    """Cells that a bench run simulated from their layout extraction."""
    bench_run = Path(bench_run)
    cells_file = bench_run / "cells.spice"
    if not cells_file.is_file():
        return set()
    cells = {match.group(1) for line in cells_file.read_text().splitlines() if (match := EXTRACTED.match(line))}
    if not (bench_run / "run.sp").is_file():
        # a command bench simulates the cells that signoff gives it
        return cells
    deck = (bench_run / "run.sp").read_text() + cells_file.read_text()
    return {cell for cell in cells if re.search(rf"^x\S*\s.*\s{re.escape(cell)}\s*$", deck, re.MULTILINE | re.IGNORECASE)}


def bench_source(folder, bench):
    """What every run of a bench simulated, as the results tables name it ("pair extracted" or "schematic")."""
    sources = set()
    for run in bench_runs(folder, bench):
        cells = sorted(extracted_cells(run))
        sources.add(", ".join(cell.removeprefix("sarp_") for cell in cells) + " extracted" if cells else "schematic")
    if len(sources) != 1:
        raise MeasurementError(f"the runs of bench {bench} disagree on what they simulated: {sorted(sources)}")
    return sources.pop()


def supply(bench_run):
    """VDD of one bench run, from the parameter that signoff puts in its deck."""
    path = Path(bench_run) / "run.sp"
    if not path.is_file():
        raise MeasurementError(f"{path}: no such deck")
    for line in path.read_text().splitlines():
        if match := SUPPLY.match(line.strip()):
            try:
                return float(match.group(1))
            except ValueError:
                break
    raise MeasurementError(f"{path}: no .param vdd line with a number")


def setting(bench_run):
    """The process, supply and temperature line that signoff writes at the top of a deck."""
    path = Path(bench_run) / "run.sp"
    first = path.read_text().splitlines()[0] if path.is_file() else ""
    match = SETTING.match(first)
    return match.group(1) if match else Path(bench_run).name
