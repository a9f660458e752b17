#!/usr/bin/env python3
# Datasheet plots from a sign-off run

import sys
from pathlib import Path

import numpy as np

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
WINDOW_DB = 36.0


def read_curve(path):
    with open(path) as handle:
        names = handle.readline().split()
        rows = np.array([[float(cell) for cell in line.split()] for line in handle if line.strip()])
    return rows[:, names.index("vctrl")], rows[:, names.index("gain_db")]


def window_fit(vctrl, gain):
    middle = (gain[-1] + gain[0]) / 2
    inside = np.abs(gain - middle) <= WINDOW_DB / 2
    slope, intercept = np.polyfit(vctrl[inside], gain[inside], 1)
    return inside, gain - (slope * vctrl + intercept)


def main(run, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    run, out = Path(run), Path(out)
    out.mkdir(parents=True, exist_ok=True)
    curves = {}
    for corner in CORNERS:
        path = run / "spec" / "gain" / corner / "gain_curve.txt"
        if not path.exists():
            sys.exit(f"plot_datasheet: {path} is missing; run the sign-off first")
        curves[corner] = read_curve(path)
        print(f"read {path}")

    def save(figure, axis, ylabel, title, name):
        axis.set_xlabel("VCTRL (V)")
        axis.set_ylabel(ylabel)
        axis.set_title(title)
        axis.grid(True, alpha=0.3)
        axis.legend()
        figure.tight_layout()
        figure.savefig(out / name)
        print(f"wrote {out / name}")

    # Draw the gain law at each corner
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for corner, (vctrl, gain) in curves.items():
        axis.plot(vctrl, gain, label=corner)
    save(figure, axis, "gain at 1 kHz (dB)", "Gain law, schematic, signoff run", "gain_law.png")

    # Draw the deviation from the fitted line over each corner's window
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for corner, (vctrl, gain) in curves.items():
        inside, residual = window_fit(vctrl, gain)
        axis.plot(vctrl[inside], residual[inside], label=corner)
    for limit in (1.5, -1.5):
        axis.axhline(limit, color="k", linestyle="--", linewidth=0.8)
    save(figure, axis, "deviation from the fitted line (dB)",
         "dB-linearity over the centred 36 dB window", "linearity.png")

if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_datasheet.py RUN_FOLDER OUTPUT_FOLDER")
    main(*sys.argv[1:])
