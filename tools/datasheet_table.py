"""Write the datasheet's table of every row at every corner from a sign-off run folder."""

import argparse
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sarp import MeasurementError  # noqa: E402
from sarp.runs import at_corner, bench_source, read_values  # noqa: E402


def read_config(path):
    """Corners and rows of a sign-off configuration and the files it includes.

    Rows of the configuration itself, when it includes a limits file, are the
    project's own and are marked so.
    """
    try:
        config = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasurementError(f"{path}: unreadable configuration ({error})") from None

    includes = config.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    corners, rows = [], []

    # Included files are named from the project root, as signoff reads them.
    for name in includes:
        included = read_config(ROOT / name)
        corners += included["corners"]
        rows += included["rows"]
    corners += config.get("corner", [])
    rows += [dict(spec, project=bool(includes)) for spec in config.get("spec", [])]
    if not corners:
        raise MeasurementError(f"{path}: no corner")
    return {"corners": corners, "rows": rows}


def row_corners(row, corners):
    if "corners" in row:
        return list(row["corners"])
    if "samples" in row:
        typical = [corner["name"] for corner in corners if corner.get("process") == "tt"]
        if len(typical) != 1:
            raise MeasurementError(f"row {row['name']}: mismatch samples need exactly one tt corner, found {typical}")
        return typical
    return [corner["name"] for corner in corners]


def number(value):
    """A figure to four significant digits, keeping trailing zeros ("0.8800", "1110", "0")."""
    if value == int(value) and abs(value) < 1e4:
        return str(int(value))
    return f"{value:#.4g}".rstrip(".")


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}".strip()
    if "min" in row:
        return f"at least {row['min']:g} {unit}".strip()
    if "max" in row:
        return f"at most {row['max']:g} {unit}".strip()
    raise MeasurementError(f"row {row['name']} has neither min nor max")


def met(row, value):
    return row.get("min", -math.inf) <= value <= row.get("max", math.inf)


def table_lines(folder, run_name, config, leave_out=()):
    """One table line for each row, the problems found, and warnings."""
    values = read_values(folder)
    known = {row["name"] for row in config["rows"]}
    warnings = [f"values.csv has row {name}, which the configuration does not define"
                for name in sorted({value.row for value in values} - known)]
    problems, lines = [], []
    for row in config["rows"]:
        name = row["name"]
        if name in leave_out:
            continue
        bench = row.get("figure", "").split(".")[0]
        try:
            source = bench_source(folder, bench)
        except MeasurementError as error:
            problems.append(f"row {name}: {error}")
            source = ""

        own = [value for value in values if value.row == name]
        applies = row_corners(row, config["corners"])
        cells, every_met = {}, True
        for corner in applies:
            found = [value for value in own if at_corner(value.where, corner)]
            if not found:
                problems.append(f"row {name} has no figure at corner {corner}")
                continue
            texts = []
            for where in dict.fromkeys(value.where for value in found):
                here = [value for value in found if value.where == where]
                wrong_units = {value.unit for value in here} - {row.get("unit", "")}
                if wrong_units:
                    problems.append(f"row {name} at {where}: unit {sorted(wrong_units)}, "
                                    f"the configuration says {row.get('unit', '')!r}")
                numbers = sorted(value.value for value in here)
                if len(numbers) > 1 and row.get("statistic") != "3sigma":
                    problems.append(f"row {name} has {len(numbers)} figures at {where}")
                text = " to ".join(number(value) for value in numbers)
                condition = where[len(corner):].strip(" ,")
                if condition:
                    text += f" ({condition})"
                if not all(met(row, value) for value in numbers):
                    every_met = False
                    text = f"**{text}**"
                texts.append(text)
            cells[corner] = "; ".join(texts)

        label = name + (" (stretch)" if row.get("stretch") else " (project)" if row.get("project") else "")
        result = ("met" if every_met else "not met") + (" (stretch)" if row.get("stretch") else "")
        corner_cells = [cells.get(corner["name"], "") for corner in config["corners"]]
        lines.append((label, limit_text(row), *corner_cells, source, run_name, result))
    return lines, problems, warnings


def render(lines, corners, folder_text, run_name, config_text):
    columns = ["Row", "Limit", *corners, "From", "Run", "Result"]
    out = [f".. Generated by tools/datasheet_table.py from the run folder {folder_text} (run {run_name}); "
           "do not edit.",
           "",
           f".. list-table:: Rows of {config_text} at every corner, run {run_name}",
           "   :header-rows: 1",
           ""]
    for cells in [columns] + lines:
        out.append(f"   * - {cells[0]}")
        out += [f"     - {cell}".rstrip() for cell in cells[1:]]
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder of signoff run (holds spec/values.csv and a folder per bench)")
    parser.add_argument("name", help="name of the run in the table, for example R4")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "sarp.toml"))
    parser.add_argument("--leave-out", action="append", default=[], metavar="ROW",
                        help="a row that this table does not print (repeat for more)")
    parser.add_argument("--output", default=str(ROOT / "doc" / "datasheet_rows.rst"))
    args = parser.parse_args(argv)

    try:
        config = read_config(args.config)
        unknown = set(args.leave_out) - {row["name"] for row in config["rows"]}
        if unknown:
            raise MeasurementError(f"--leave-out names no row of the configuration: {sorted(unknown)}")
        lines, problems, warnings = table_lines(args.run, args.name, config, set(args.leave_out))
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for warning in warnings:
        print(f"warning: {warning}", file=sys.stderr)
    for problem in problems:
        print(f"error: {problem}", file=sys.stderr)
    if problems:
        print(f"error: {len(problems)} problems, {args.output} not written", file=sys.stderr)
        return 1

    config_path = Path(args.config).resolve()
    config_text = config_path.relative_to(ROOT) if config_path.is_relative_to(ROOT) else config_path
    Path(args.output).write_text(render(lines, [corner["name"] for corner in config["corners"]], args.run, args.name, config_text))
    print(f"{args.output}: {len(lines)} rows from {args.run} (run {args.name})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
