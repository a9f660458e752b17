#!/usr/bin/env python3
# Datasheet plots from a sign-off run

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gainfit

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]


def window_fit(vctrl, gain):
    # Take the same window and line as the gain bench's figures
    inside, problem = gainfit.select_window(vctrl, gain, gainfit.range_figures(vctrl, gain))
    if problem:
        sys.exit(f"plot_datasheet: {problem}")
    _, residual = gainfit.fit_line(vctrl[inside], gain[inside])
    return inside, residual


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
        curves[corner] = gainfit.read_curve(path)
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
    save(figure, axis, "gain at 1 kHz (dB)", "Gain law, first cell extracted, signoff run", "gain_law.png")

    # Draw the deviation from the fitted line over each corner's window
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for corner, (vctrl, gain) in curves.items():
        inside, residual = window_fit(vctrl, gain)
        axis.plot(vctrl[inside], residual, label=corner)
    for limit in (1.5, -1.5):
        axis.axhline(limit, color="k", linestyle="--", linewidth=0.8)
    save(figure, axis, "deviation from the fitted line (dB)",
         "dB-linearity over the centred 36 dB window", "linearity.png")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_datasheet.py RUN_FOLDER OUTPUT_FOLDER")
    main(*sys.argv[1:])
