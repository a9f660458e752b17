#!/usr/bin/env python3
# Crossings table from signoff's values

import argparse
import csv
import math
import sys
from pathlib import Path

from config_files import InputError, tables

COLUMNS = ("row", "where", "value", "unit", "netlist")


def read_config(path, root):
    """Return the corners and rows of a configuration, included files first."""
    found = tables(path, root)
    return ([corner for data in found for corner in data.get("corner", [])],
            [row for data in found for row in data.get("spec", [])])


def drawn_cells(path, root):
    """Return the cells that a configuration simulates from their layout, included files first."""
    return [cell["name"] for data in tables(path, root) for cell in data.get("cell", []) if cell.get("layout")]


def read_values(path):
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}")
    if not lines or tuple(lines[0]) != COLUMNS:
        raise InputError(f"{path}: the first line is not {','.join(COLUMNS)}")
    values = []
    for number, cells in enumerate(lines[1:], 2):
        if len(cells) != len(COLUMNS):
            raise InputError(f"{path}:{number}: {len(cells)} cells, not {len(COLUMNS)}")
        entry = dict(zip(COLUMNS, cells))
        try:
            entry["value"] = float(entry["value"])
        except ValueError:
            entry["value"] = math.nan
        if not math.isfinite(entry["value"]):
            raise InputError(f"{path}:{number}: '{cells[2]}' is not a finite number")
        values.append(entry)
    return values


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def short_limit(column):
    limit = column["limit"].replace("at least ", ">= ").replace("at most ", "<= ")
    return f"{limit} {column['unit']}".strip()


def margin(row, value):
    return min(value - row.get("min", -math.inf), row.get("max", math.inf) - value)


def number(value):
    if abs(value) >= 100:
        return f"{value:.0f}"
    return f"{value:#.3g}".rstrip(".")


def build(config, root, corners, benches, values):
    """Return the crossings, the figure columns and each cell's value and miss."""
    defined, rows = read_config(config, root)
    by_name = {corner["name"]: corner for corner in defined}
    missing = [name for name in corners if name not in by_name]
    if missing:
        raise InputError(f"{config} defines no corner {', '.join(missing)}")

    # Gather the binding rows of each figure, bench by bench
    columns = {}
    for bench in benches:
        for row in rows:
            if row["figure"].split(".")[0] != bench or row.get("stretch") or "samples" in row:
                continue
            column = columns.setdefault(row["figure"], {"rows": [], "limit": limit_text(row)})
            if limit_text(row) != column["limit"]:
                raise InputError(f"rows {column['rows'][0]['name']} and {row['name']} give "
                                 f"{row['figure']} different limits")
            column["rows"].append(row)
    if not columns:
        raise InputError(f"no binding row reads the benches {', '.join(benches)}")

    # Take the worst value of each figure at each crossing
    cells = {}
    problems = []
    for figure, column in columns.items():
        units = set()
        for corner in corners:
            found = []
            for row in column["rows"]:
                expected = math.prod(len(v) if isinstance(v, list) else 1
                                     for v in row.get("at", {}).values())
                entries = [entry for entry in values if entry["row"] == row["name"]
                           and entry["where"].split()[0] == corner]
                if len(entries) != expected:
                    problems.append(f"row {row['name']} has {len(entries)} values at {corner}, "
                                    f"not {expected}")
                found += [(row, entry) for entry in entries]
                units |= {entry["unit"] for entry in entries}
            if found:
                row, entry = min(found, key=lambda pair: margin(pair[0], pair[1]["value"]))
                cells[figure, corner] = (entry["value"], margin(row, entry["value"]) < 0)
        if len(units) > 1:
            problems.append(f"{figure} comes in {', '.join(sorted(units))}")
        column["unit"] = units.pop() if units else ""
    if problems:
        raise InputError("; ".join(problems))
    netlists = sorted({entry["netlist"] for entry in values})
    return [by_name[name] for name in corners], columns, cells, netlists


def simple_table(header, lines):
    widths = [max(len(cell) for cell in column) for column in zip(*header, *lines)]
    rule = " ".join("=" * width for width in widths)
    text = [rule]
    for cells in header:
        text.append(" ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip())
    text.append(rule)
    for cells in lines:
        text.append(" ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip())
    text.append(rule)
    return "\n".join(text)


def write(path, corners, columns, cells, netlists, command, drawn=()):
    # Describe the crossings
    crossing_lines = []
    for corner in corners:
        poly = f"res {corner['res']}, cap {corner['cap']}" if "res" in corner else "typical"
        crossing_lines.append([corner["name"], corner["process"], f"{corner['vdd']:g}",
                               f"{corner['temp']:g}", poly])
    crossing_table = simple_table([["Crossing", "Devices", "Supply (V)", "Temperature (C)", "Poly"]],
                                  crossing_lines)

    # Lay out the figures, one line a crossing
    figures = list(columns)
    header = [["Crossing"] + [figure.split(".")[0] for figure in figures],
              [""] + [figure.split(".")[1] for figure in figures],
              ["Limit"] + [short_limit(columns[figure]) for figure in figures]]
    lines = []
    misses = []
    for corner in corners:
        line = [corner["name"]]
        for figure in figures:
            value, missed = cells[figure, corner["name"]]
            line.append(f"**{number(value)}**" if missed else number(value))
            if missed:
                misses.append(f"{figure} at {corner['name']}: {number(value)} {columns[figure]['unit']}, "
                              f"{columns[figure]['limit']}")
        lines.append(line)
    figure_table = simple_table(header, lines)

    several = [figure for figure in figures if len(columns[figure]["rows"]) > 1 or
               any("at" in row for row in columns[figure]["rows"])]
    text = [".. Generated by scripts/crossings_table.py, run by make crossings; do not edit.", "",
            "Crossings", "=========", "",
            f"This table was made by ``make crossings``, which runs ``{command}`` and then "
            f"scripts/crossings_table.py. The figures come from the {' and '.join(netlists)} netlists"
            + (f", except {', '.join(drawn)}, which {'is' if len(drawn) == 1 else 'are'} simulated from "
               f"{'its' if len(drawn) == 1 else 'their'} extracted layout." if drawn else "."),
            "", crossing_table, "",
            "Figures in bold miss their limit."]
    if several:
        text[-1] += (f" For {', '.join(several)}, the worst of the runs at each crossing is given, "
                     "including the ends of the input common-mode tolerance.")
    text += ["", figure_table, ""]
    if misses:
        text += ["Misses:", ""] + [f"- {miss}" for miss in misses] + [""]
    else:
        text += ["Every figure meets its limit at every crossing.", ""]
    Path(path).write_text("\n".join(text))
    return misses


def main():
    parser = argparse.ArgumentParser(description="Write the crossings table from signoff's values.csv")
    parser.add_argument("output")
    parser.add_argument("--config", required=True)
    parser.add_argument("--values", required=True)
    parser.add_argument("--corners", required=True, help="crossing names, with commas between them")
    parser.add_argument("--benches", required=True, help="bench names, with spaces between them")
    parser.add_argument("--command", required=True, help="the signoff command that made the values")
    options = parser.parse_args()

    corners = [name for name in options.corners.split(",") if name]
    benches = options.benches.split()
    print(f"reading {options.values} for {len(corners)} crossings and {len(benches)} benches")
    try:
        values = read_values(options.values)
        corners, columns, cells, netlists = build(options.config, Path.cwd(), corners, benches, values)
        drawn = drawn_cells(options.config, Path.cwd())
    except InputError as error:
        print(f"crossings_table: {error}", file=sys.stderr)
        return 1
    misses = write(options.output, corners, columns, cells, netlists, options.command, drawn)
    print(f"wrote {options.output}: {len(columns)} figures, {len(misses)} misses")
    for miss in misses:
        print(f"  missed: {miss}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
