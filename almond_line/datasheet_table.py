# Datasheet rows table

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

from almond_line import records
from almond_line.errors import MeasurementError

VALUES = "build/signoff/almond_line/spec/values.csv"
CONFIG = "signoff/almond_line.toml"
COLUMNS = ("row", "where", "value", "unit", "netlist")
WHERE = re.compile(r"^(?P<corner>\w+?)(?: sample (?P<sample>[0-9]+))?$")
NOT_MEASURED = "not measured"
MINUS = "\u2212"


def progress(message):
    print(f"datasheet-table: {message}", file=sys.stderr, flush=True)


def load_toml(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise MeasurementError(f"{path}: {error}") from None


def read_config(path, root="."):
    """Return the [[corner]] and [[spec]] entries of a configuration and its includes, includes first."""
    root = Path(root)
    corners, rows, seen = [], [], set()

    def visit(name):
        path = root / name
        if path.resolve() in seen:
            raise MeasurementError(f"{path}: included twice")
        seen.add(path.resolve())
        data = load_toml(path)
        if "include" in data:
            visit(data["include"])
        corners.extend(data.get("corner", []))
        rows.extend(data.get("spec", []))

    visit(path)
    if not corners:
        raise MeasurementError(f"{path}: no [[corner]] entries")

    # Check every row has a name and a bound
    names = set()
    for row in rows:
        name = row.get("name")
        if not name:
            raise MeasurementError(f"{path}: a [[spec]] row has no name")
        if name in names:
            raise MeasurementError(f"{path}: row {name} is given twice")
        names.add(name)
        if "min" not in row and "max" not in row:
            raise MeasurementError(f"{path}: row {name} has neither min nor max")
    return corners, rows


def read_values(path):
    """Return {row: [(corner, sample or None, value, unit, netlist)]} in file order."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None:
            raise MeasurementError(f"{path}: file is empty")
        header = [field.strip() for field in header]
        missing = [column for column in COLUMNS if column not in header]
        if missing:
            raise MeasurementError(f"{path}: missing column {', '.join(missing)}")
        index = {column: header.index(column) for column in COLUMNS}

        values, seen = {}, set()
        for number, fields in enumerate(reader, start=2):
            where = f"{path}:{number}"
            if not any(field.strip() for field in fields):
                continue
            if len(fields) != len(header):
                raise MeasurementError(
                    f"{where}: {len(fields)} fields, the header has {len(header)}")
            row, place = fields[index["row"]].strip(), fields[index["where"]].strip()
            match = WHERE.match(place)
            if not row or not match:
                raise MeasurementError(f"{where}: unparsed line {','.join(fields)!r}")
            corner = match.group("corner")
            sample = int(match.group("sample")) if match.group("sample") else None
            if (row, corner, sample) in seen:
                raise MeasurementError(f"{where}: {row} at {place} appears twice")
            seen.add((row, corner, sample))
            value = records.parse_number(fields[index["value"]].strip(), f"{where}: value")
            values.setdefault(row, []).append(
                (corner, sample, value, fields[index["unit"]].strip(),
                 fields[index["netlist"]].strip()))
    return values


def margin(row, value):
    """Return the distance from value to the row's nearer bound, positive when the row is met."""
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    return min(margins)


def worst(row, entries):
    """Return (margin, corner, sample) of the smallest margin; a tie goes to the first entry."""
    if not entries:
        raise MeasurementError(f"row {row['name']} has no figures to pick from")
    best = None
    for corner, sample, value, *_ in entries:
        distance = margin(row, value)
        if best is None or distance < best[0]:
            best = (distance, corner, sample)
    return best


def format_number(value):
    """Three significant figures without an exponent, and a typographic minus."""
    if value == 0:
        text = "0"
    else:
        decimals = max(0, 2 - int(math.floor(math.log10(abs(value)))))
        text = f"{value:.{decimals}f}"
    return text.replace("-", MINUS)


def with_unit(text, unit):
    return f"{text} {unit}" if unit else text


def bound_text(value):
    return f"{value:g}".replace("-", MINUS)


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return with_unit(f"{bound_text(row['min'])} to {bound_text(row['max'])}", unit)
    if "min" in row:
        return with_unit(f"at least {bound_text(row['min'])}", unit)
    return with_unit(f"at most {bound_text(row['max'])}", unit)


def place_text(corner, sample):
    return corner if sample is None else f"{corner} sample {sample}"


def table_lines(corners, rows, values):
    """Return the Markdown table of every row at the corners."""
    names = [corner["name"] for corner in corners]
    typical = [corner["name"] for corner in corners if corner.get("process") == "tt"]
    unknown = sorted(set(values) - {row["name"] for row in rows})
    if unknown:
        raise MeasurementError(f"values for rows that no configuration holds: {', '.join(unknown)}")

    lines = ["| Row | Limit | " + " | ".join(names) + " | Worst margin |",
             "|---|---|" + "---|" * len(names) + "---|"]
    for row in rows:
        name = row["name"]
        unit = row.get("unit", "")
        entries = values.get(name, [])

        # Check the units and corners of the row's figures
        for corner, sample, _, figure_unit, _ in entries:
            if corner not in names:
                raise MeasurementError(f"row {name}: unknown corner {corner}")
            if figure_unit != unit:
                raise MeasurementError(
                    f"row {name} at {place_text(corner, sample)}: unit {figure_unit!r}, "
                    f"the row's is {unit!r}")

        # Fill each corner with its figure or its sample range
        if "corners" in row:
            applies = row["corners"]
        elif "samples" in row:
            applies = typical
        else:
            applies = names
        cells, unmeasured = [], []
        for corner in names:
            plain = [value for where, sample, value, *_ in entries
                     if where == corner and sample is None]
            samples = [value for where, sample, value, *_ in entries
                       if where == corner and sample is not None]
            if samples:
                wanted = row.get("samples", len(samples))
                count = f"{len(samples)} samples" if len(samples) == wanted else \
                    f"{len(samples)} of {wanted} samples"
                cells.append(f"{format_number(min(samples))} to {format_number(max(samples))} "
                             f"({count})")
            elif plain:
                cells.append(format_number(plain[0]))
            elif corner in applies:
                cells.append(NOT_MEASURED)
                unmeasured.append(corner)
            else:
                cells.append("")

        # Take the worst margin over every figure of the row
        if entries:
            distance, corner, sample = worst(row, entries)
            worst_text = f"{with_unit(format_number(distance), unit)} ({place_text(corner, sample)})"
            if unmeasured:
                worst_text += f", {NOT_MEASURED} at {', '.join(unmeasured)}"
        else:
            worst_text = NOT_MEASURED
        label = f"{name} (stretch)" if row.get("stretch") else name
        lines.append(f"| {label} | {limit_text(row)} | " + " | ".join(cells) + f" | {worst_text} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m almond_line.datasheet_table",
        description="Print the datasheet's table of every row at the corners from a signoff run.")
    parser.add_argument("--values", default=VALUES, help=f"signoff's values.csv (default {VALUES})")
    parser.add_argument("--config", default=CONFIG, help=f"configuration (default {CONFIG})")
    parser.add_argument("--root", default=".", help="project root that include paths start from")
    arguments = parser.parse_args(argv)

    try:
        progress(f"reading the rows of {arguments.config} and its includes")
        corners, rows = read_config(arguments.config, arguments.root)
        progress(f"{len(rows)} rows at {', '.join(corner['name'] for corner in corners)}")
        progress(f"reading {arguments.values}")
        values = read_values(arguments.values)
        netlists = sorted({entry[4] for entries in values.values() for entry in entries})
        progress(f"{sum(len(entries) for entries in values.values())} figures of {len(values)} rows, "
                 f"netlist column {', '.join(netlists) or 'empty'}")
        lines = table_lines(corners, rows, values)
    except MeasurementError as error:
        print(f"datasheet-table: error: {error}", file=sys.stderr, flush=True)
        return 1
    print("\n".join(lines))
    missing = [row["name"] for row in rows if row["name"] not in values]
    if missing:
        progress(f"not measured: {', '.join(missing)}")
    progress("done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
