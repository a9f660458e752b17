#!/usr/bin/env python3
# Record of the model's fine-step linearity, from signoff's values

import argparse
import re
import statistics
import sys
from pathlib import Path

from config_files import InputError
from crossings_table import limit_text, margin, read_config, read_values

SAMPLE = re.compile(r"^(\S+) sample (\d+)$")


def row_limit(rows, name):
    for row in rows:
        if row.get("name") == name:
            return row
    raise InputError(f"the configuration has no row {name}")


def corner_table(values, row, corners):
    """One line per corner: the figure and whether it meets its row."""
    found = {entry["where"]: entry for entry in values if entry["row"] == row["name"]}
    lines = []
    for corner in corners:
        if corner not in found:
            raise InputError(f"row {row['name']} has no value at {corner}")
        value = found[corner]["value"]
        lines.append((corner, value, "met" if margin(row, value) >= 0 else "missed"))
    return lines


def sample_summary(values, row, count):
    """Spread of the figure over the mismatch samples, and the samples that miss."""
    samples = {}
    for entry in values:
        match = SAMPLE.match(entry["where"])
        if entry["row"] == row["name"] and match:
            samples[int(match.group(2))] = entry["value"]
    if len(samples) != count:
        raise InputError(f"row {row['name']} has {len(samples)} samples, {count} were asked for")
    figures = list(samples.values())
    missed = sorted(number for number, value in samples.items() if margin(row, value) < 0)
    worst = max(samples, key=lambda number: samples[number])
    return {"count": count, "mean": statistics.fmean(figures),
            "sigma": statistics.pstdev(figures), "lowest": min(figures),
            "highest": max(figures), "worst_sample": worst, "missed": missed}


def write(path, command, corners, summary, limit):
    lines = [
        "Records of the gain-law model",
        "=============================",
        "",
        "The model bench with a 1 mV control step (601 points from 0.9 V to 1.5 V) gives the",
        "dB-linearity of the gain law, from block simulations in which the first cell is its",
        "extracted layout and the other blocks are schematics. These figures come from the",
        f"model, not from the chain's own gain sweep. Limit: {limit}.",
        "",
        "This file is written by scripts/model_records.py from the run",
        "",
        f"``{command}``",
        "",
        "Linearity at every corner and crossing",
        "--------------------------------------",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Linearity (dB)",
        "     - Result",
    ]
    for corner, value, result in corners:
        lines += [f"   * - {corner}", f"     - {value:.3f}", f"     - {result}"]
    lines += [
        "",
        "Linearity in mismatch at tt",
        "---------------------------",
        "",
        "In mismatch, the gate lines and bias nodes come from the sample's own chain, but the",
        "copies of the triode devices and of the source units take draws of their own, so",
        "each sample's laws are statistically like the chain's devices, not the same devices.",
        "",
        f"{summary['count']} fixed-seed samples: mean {summary['mean']:.3f} dB, sigma "
        f"{summary['sigma']:.3f} dB, from {summary['lowest']:.3f} dB to "
        f"{summary['highest']:.3f} dB (sample {summary['worst_sample']}).",
    ]
    if summary["missed"]:
        numbers = ", ".join(str(number) for number in summary["missed"])
        lines.append(f"{len(summary['missed'])} samples miss the limit: {numbers}.")
    else:
        lines.append("Every sample meets the limit.")
    Path(path).write_text("\n".join(lines) + "\n")


def main(arguments):
    parser = argparse.ArgumentParser(description="model records table")
    parser.add_argument("output")
    parser.add_argument("--config", required=True)
    parser.add_argument("--corners-values", required=True)
    parser.add_argument("--samples-values", required=True)
    parser.add_argument("--corners", required=True, help="comma-separated corner names")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--row", required=True)
    parser.add_argument("--samples-row", required=True)
    parser.add_argument("--command", required=True)
    options = parser.parse_args(arguments)

    try:
        _, rows = read_config(Path(options.config), Path.cwd())
        row = row_limit(rows, options.row)
        samples_row = row_limit(rows, options.samples_row)
        print(f"model_records: reading {options.corners_values}")
        corners = corner_table(read_values(options.corners_values), row,
                               options.corners.split(","))
        print(f"model_records: reading {options.samples_values}")
        summary = sample_summary(read_values(options.samples_values), samples_row,
                                 options.samples)
    except InputError as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 2

    limit = f"{limit_text(row)} {row.get('unit', '')}".strip()
    write(options.output, options.command, corners, summary, limit)
    missed = [corner for corner, _, result in corners if result == "missed"]
    print(f"model_records: wrote {options.output}; corners missed: {', '.join(missed) or 'none'}; "
          f"samples missed: {len(summary['missed'])} of {summary['count']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
