#!/usr/bin/env python3
# Gain-law figures from the gain bench

import os
import re
import sys

import numpy as np

WINDOW_DB = 36.0
MIN_ROWS = 10
MIN_WINDOW_POINTS = 8

# A point that sits on the window edge stays in, even after the rounding of the mid-range
# gain, so the edge test carries this allowance.
EDGE_ALLOWANCE_DB = 1e-9

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")

EXIT_INPUT = 2


class InputError(Exception):
    pass


def note(message):
    print(message, file=sys.stderr)


def read_curve(path):
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}")

    # Find the header
    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise InputError(f"{path} is empty")
    _, header = rows[0]
    columns = {}
    for name in ("vctrl", "gain_db"):
        if header.count(name) != 1:
            found = "twice or more" if header.count(name) else "no"
            raise InputError(f"{path}: the first line names {found} column '{name}' "
                             f"(it reads: {' '.join(header)})")
        columns[name] = header.index(name)

    # Parse every data row
    values = []
    for number, cells in rows[1:]:
        if len(cells) != len(header):
            raise InputError(f"{path}:{number}: {len(cells)} cells, the header names "
                             f"{len(header)} columns")
        for column, cell in zip(header, cells):
            if not NUMBER.fullmatch(cell):
                raise InputError(f"{path}:{number}: column '{column}' holds '{cell}', "
                                 f"not a finite number")
        values.append([float(cells[columns["vctrl"]]), float(cells[columns["gain_db"]])])
    if len(values) < MIN_ROWS:
        raise InputError(f"{path}: {len(values)} data rows, at least {MIN_ROWS} are needed")

    # Sort by control voltage
    table = np.array(values)
    table = table[np.argsort(table[:, 0], kind="stable")]
    vctrl, gain = table[:, 0], table[:, 1]
    repeated = vctrl[1:][np.diff(vctrl) == 0]
    if repeated.size:
        raise InputError(f"{path}: vctrl = {repeated[0]:g} V appears more than once")
    return vctrl, gain


def range_figures(vctrl, gain):
    max_db = gain[-1]
    min_db = gain[0]
    return {"max_db": max_db, "min_db": min_db, "range_db": max_db - min_db}


def select_window(vctrl, gain, figures):
    if figures["range_db"] < WINDOW_DB:
        return None, (f"range {figures['range_db']:.4f} dB is below {WINDOW_DB:g} dB, "
                      f"so the {WINDOW_DB:g} dB linearity window does not fit")

    centre = (figures["max_db"] + figures["min_db"]) / 2
    inside = np.abs(gain - centre) <= WINDOW_DB / 2 + EDGE_ALLOWANCE_DB
    count = int(inside.sum())
    note(f"window: gain {centre - WINDOW_DB / 2:.4f} dB to {centre + WINDOW_DB / 2:.4f} dB, "
         f"{count} points")
    if count < MIN_WINDOW_POINTS:
        return None, (f"the window holds {count} points, at least {MIN_WINDOW_POINTS} "
                      f"are needed for the fit")

    positions = np.flatnonzero(inside)
    note(f"window: vctrl {vctrl[positions[0]]:.4f} V to {vctrl[positions[-1]]:.4f} V")
    if positions[-1] - positions[0] + 1 != count:
        note("window: gain is not monotonic, so the window is split in vctrl")
    return inside, None


def fit_line(vctrl, gain):
    # Fit gain = mean + slope * (vctrl - vctrl mean) by least squares
    offset = vctrl - vctrl.mean()
    slope = np.sum(offset * (gain - gain.mean())) / np.sum(offset**2)
    residual = gain - gain.mean() - slope * offset
    return slope, residual


def measure(vctrl, gain):
    figures = range_figures(vctrl, gain)
    inside, problem = select_window(vctrl, gain, figures)
    if problem:
        return figures, problem

    slope, residual = fit_line(vctrl[inside], gain[inside])
    worst = int(np.argmax(np.abs(residual)))
    note(f"worst deviation {residual[worst]:+.4f} dB at vctrl = {vctrl[inside][worst]:.4f} V")
    figures["linearity_db"] = np.abs(residual).max()
    figures["slope_db_per_v"] = slope
    return figures, None


def main(arguments):
    # Pick the input file
    if len(arguments) > 1:
        note("usage: gainfit.py [FILE]")
        return EXIT_INPUT
    if arguments:
        path = arguments[0]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], "gain_curve.txt")
    else:
        note("gainfit: no FILE given and SIGNOFF_DIR is not set")
        return EXIT_INPUT

    try:
        vctrl, gain = read_curve(path)
    except InputError as error:
        note(f"gainfit: {error}")
        return EXIT_INPUT
    note(f"read {path}: {len(vctrl)} points, vctrl {vctrl[0]:.4f} V to {vctrl[-1]:.4f} V")

    figures, problem = measure(vctrl, gain)
    for name, value in figures.items():
        print(f"{name} = {value:.6f}")
    # Leave linearity out when the window does not fit, so that the row reads as
    # not measured while range and maximum gain are still judged
    if problem:
        note(f"gainfit: {problem}; linearity_db is not printed")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
