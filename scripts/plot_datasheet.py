#!/usr/bin/env python3
# Datasheet plots from a sign-off run

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gainfit

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
LAW_CORNERS = ["tt", "ss_cold", "ff_hot"]
SPREAD_CORNERS = ["tt", "ss_hot"]
SERVO_CORNERS = ["tt", "ss_hot", "ff_hot"]
AGC_CORNERS = ["tt", "ff_hot", "sf_cold"]
SOURCE = "first cell extracted"


def read_columns(path, names):
    """Read a whitespace table whose first line names its columns."""
    if not path.exists():
        sys.exit(f"plot_datasheet: {path} is missing; run the sign-off first")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    header = lines[0]
    for name in names:
        if name not in header:
            sys.exit(f"plot_datasheet: {path} has no column {name}")
    table = np.array(lines[1:], dtype=float)
    if table.size == 0 or not np.all(np.isfinite(table)):
        sys.exit(f"plot_datasheet: {path} holds no finite table")
    print(f"read {path}")
    return [table[:, header.index(name)] for name in names]


def window_fit(vctrl, gain):
    # Take the same window and line as the gain bench's figures
    inside, problem = gainfit.select_window(vctrl, gain, gainfit.range_figures(vctrl, gain))
    if problem:
        sys.exit(f"plot_datasheet: {problem}")
    _, residual = gainfit.fit_line(vctrl[inside], gain[inside])
    return inside, residual


def main(run, extra, agc, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    run, extra, agc, out = Path(run), Path(extra), Path(agc), Path(out)
    out.mkdir(parents=True, exist_ok=True)
    spec = run / "spec"
    curves = {corner: read_columns(spec / "model" / corner / "model_curve.txt",
                                   ["vctrl", "model_db", "chain_db"]) for corner in CORNERS}

    def save(figure, axis, xlabel, ylabel, title, name):
        axis.set_xlabel(xlabel)
        axis.set_ylabel(ylabel)
        axis.set_title(title, fontsize=10)
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=8)
        figure.tight_layout()
        figure.savefig(out / name)
        plt.close(figure)
        print(f"wrote {out / name}")

    # Draw the gain law, transistors and model
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for corner in LAW_CORNERS:
        vctrl, model_db, chain_db = curves[corner]
        line, = axis.plot(vctrl, chain_db, label=f"{corner}, transistors")
        axis.plot(vctrl, model_db, linestyle="--", color=line.get_color(),
                  label=f"{corner}, model")
    save(figure, axis, "VCTRL (V)", "gain at 1 kHz (dB)",
         f"Gain law, {SOURCE}, and the model", "gain_law.png")

    # Draw the deviation from the fitted line over each corner's window
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for corner in CORNERS:
        vctrl, model_db, chain_db = curves[corner]
        inside, residual = window_fit(vctrl, chain_db)
        line, = axis.plot(vctrl[inside], residual, label=f"{corner}, transistors")
        inside, residual = window_fit(vctrl, model_db)
        axis.plot(vctrl[inside], residual, linestyle="--", color=line.get_color(),
                  label=f"{corner}, model")
    for limit in (1.5, -1.5):
        axis.axhline(limit, color="k", linestyle=":", linewidth=0.8)
    save(figure, axis, "VCTRL (V)", "deviation from the fitted line (dB)",
         "dB-linearity over the centred 36 dB window", "linearity.png")

    # Draw the frequency response at both ends of the control range
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for corner in SPREAD_CORNERS:
        for end, style in (("max", "-"), ("min", "--")):
            frequency, gain = read_columns(spec / "ac" / corner / f"response_{end}.txt",
                                           ["frequency", "gain_db"])
            axis.semilogx(frequency, gain, linestyle=style, label=f"{corner}, {end}imum gain")
    save(figure, axis, "frequency (Hz)", "differential gain (dB)",
         f"Frequency response, 2 pF on each output, {SOURCE}", "response.png")

    # Draw the input-referred noise density at maximum gain
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for corner in SPREAD_CORNERS:
        frequency, density = read_columns(spec / "noise" / corner / "input_spectrum.txt",
                                          ["frequency", "input_density"])
        axis.loglog(frequency, 1e9 * density, label=corner)
    save(figure, axis, "frequency (Hz)", "input noise (nV/rtHz)",
         f"Input-referred noise at maximum gain, .noise, {SOURCE}", "noise.png")

    def thd_figure(folder, bench, corners, column):
        """THD against one swept column, a curve for each corner, with the 1% limit."""
        figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
        for corner in corners:
            swept, thd = read_columns(folder / "spec" / bench / corner / f"{bench}.txt",
                                      [column, "thd_pct"])
            axis.semilogy(swept, thd, marker="o", label=corner)
        axis.axhline(1.0, color="k", linestyle=":", linewidth=0.8)
        return figure, axis

    # Draw THD against output level at maximum gain, from the level sweep
    figure, axis = thd_figure(extra, "thd_levels", SPREAD_CORNERS, "level_mvpp")
    axis.axvline(400, color="k", linestyle=":", linewidth=0.8)
    save(figure, axis, "differential output (mVpp)", "THD at 1 kHz (%)",
         f"THD at maximum gain against output level, {SOURCE}", "thd_levels.png")

    # Draw the low-frequency response with both offset servos closed
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for corner in SERVO_CORNERS:
        frequency, gain = read_columns(spec / "servo" / corner / "response_low.txt",
                                       ["frequency", "gain_db"])
        axis.semilogx(frequency, gain, label=corner)
    axis.axvline(1.0, color="k", linestyle=":", linewidth=0.8)
    axis.axvline(10.0, color="k", linestyle=":", linewidth=0.8)
    save(figure, axis, "frequency (Hz)", "differential gain (dB)",
         f"Low-frequency response, maximum gain, {SOURCE}",
         "servo_response.png")

    # Draw THD against gain at 400 mVpp out, as an AGC loop holds it
    figure, axis = thd_figure(agc, "thd_gain", AGC_CORNERS, "gain_db")
    save(figure, axis, "gain at 1 kHz (dB)", "THD at 1 kHz (%)",
         f"THD at 400 mVpp out against gain, {SOURCE}", "thd_gain.png")


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit("usage: plot_datasheet.py RUN_FOLDER LEVELS_RUN_FOLDER AGC_RUN_FOLDER OUTPUT_FOLDER")
    main(*sys.argv[1:])
