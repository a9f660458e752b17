# Gain-law figures from the gain bench

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "gainfit.py"
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "scripts"))
import gainfit  # noqa: E402

# Bench sweep, 61 points 10 mV apart, centred on 1.2 V
VCTRL = np.linspace(0.9, 1.5, 61)
STEP = 0.01
CENTRE = 1.2

# Printed figures carry 6 decimals
PRINTED = 2e-6


def straight_line():
    return -14.0 + 80.0 * (VCTRL - 0.9)


def cubic_bow(linear, cubic):
    offset = VCTRL - CENTRE
    return 10.0 + linear * offset + cubic * offset**3


def write_curve(path, vctrl, gain, columns=("index", "vctrl", "gain_db"), order=None):
    order = np.arange(len(vctrl)) if order is None else order
    cells = {"index": np.arange(len(vctrl)), "vctrl": vctrl, "gain_db": gain}
    lines = [" ".join(columns)]
    for row in order:
        lines.append(" ".join(f"{cells[name][row]:.17g}" for name in columns))
    path.write_text("\n".join(lines) + "\n")
    return path


def run_script(*arguments, environment=None):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                            capture_output=True, text=True, env=environment)
    print(result.stderr.strip())
    return result


def read_figures(result):
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def measure_file(path):
    result = run_script(path)
    assert result.returncode == 0, result.stderr
    figures = read_figures(result)
    print(", ".join(f"{name} {value:.6f}" for name, value in figures.items()))
    return figures


def test_straight_line_fits_exactly(tmp_path):
    gain = straight_line()

    # Check the fit itself to well below the printed digits
    figures, problem = gainfit.measure(VCTRL, gain)
    assert problem is None
    assert figures["linearity_db"] < 1e-9
    assert figures["slope_db_per_v"] == pytest.approx(80.0, abs=1e-9)
    assert figures["range_db"] == pytest.approx(48.0, abs=1e-9)

    # Check the printed figures
    figures = measure_file(write_curve(tmp_path / "line.txt", VCTRL, gain))
    assert figures == pytest.approx({"max_db": 34.0, "min_db": -14.0, "range_db": 48.0,
                                     "linearity_db": 0.0, "slope_db_per_v": 80.0},
                                    abs=PRINTED)


# The window is the 2m + 1 points with |vctrl - 1.2 V| <= m * 10 mV. On such a grid the
# least-squares line through c * t**3 has the slope c * STEP**2 * (3m**2 + 3m - 1) / 5, and
# its worst residual, at both window ends, is |c| * STEP**3 * m * (2m - 1) * (m - 1) / 5.
@pytest.mark.parametrize("linear, cubic, half_points", [
    (80.0, 200.0, 20),
    (90.0, -200.0, 22),
], ids=["rising-bow", "falling-bow"])
def test_cubic_bow_matches_closed_form(tmp_path, linear, cubic, half_points):
    gain = cubic_bow(linear, cubic)

    # Confirm that the window ends where the closed form assumes
    swing = np.abs(gain - 10.0)
    assert swing[30 + half_points] < 18.0 < swing[30 + half_points + 1]
    assert swing[30 - half_points] < 18.0 < swing[30 - half_points - 1]

    # Work out the expected figures two ways
    m = half_points
    slope = linear + cubic * STEP**2 * (3 * m**2 + 3 * m - 1) / 5
    worst = abs(cubic) * STEP**3 * m * (2 * m - 1) * (m - 1) / 5
    window = slice(30 - m, 30 + m + 1)
    fitted = np.polyfit(VCTRL[window], gain[window], 1)
    residual = gain[window] - np.polyval(fitted, VCTRL[window])
    assert fitted[0] == pytest.approx(slope, abs=1e-9)
    assert np.abs(residual).max() == pytest.approx(worst, abs=1e-9)
    print(f"expected linearity {worst:.6f} dB, slope {slope:.6f} dB/V")

    figures = measure_file(write_curve(tmp_path / "bow.txt", VCTRL, gain))
    assert figures["linearity_db"] == pytest.approx(worst, abs=PRINTED)
    assert figures["slope_db_per_v"] == pytest.approx(slope, abs=PRINTED)
    assert figures["range_db"] == pytest.approx(gain[-1] - gain[0], abs=PRINTED)


# A sag that leaves both ends in place keeps the mid-range gain at 10 dB, while the gain at
# 1.2 V (12.7 dB) and the mean gain (11.77 dB) move up, so a window centred on either of
# them picks other points.
def test_window_is_centred_on_mid_range_gain(tmp_path):
    gain = straight_line() + 30.0 * (VCTRL - 0.9) * (1.5 - VCTRL)

    # Confirm the window by hand, points 7 to 50
    assert gain[6] < -8.0 < gain[7] and gain[50] < 28.0 < gain[51]
    window = slice(7, 51)
    fitted = np.polyfit(VCTRL[window], gain[window], 1)
    worst = np.abs(gain[window] - np.polyval(fitted, VCTRL[window])).max()
    print(f"expected linearity {worst:.6f} dB, slope {fitted[0]:.6f} dB/V")

    figures = measure_file(write_curve(tmp_path / "sag.txt", VCTRL, gain))
    assert figures["linearity_db"] == pytest.approx(worst, abs=PRINTED)
    assert figures["slope_db_per_v"] == pytest.approx(fitted[0], abs=PRINTED)


# Two unequal spikes on the straight line, two points in from each end of its window
# (points 8 to 52, gain -7.6 dB to 27.6 dB), so that picking the wrong sign or the wrong
# end gives a different figure.
@pytest.mark.parametrize("low_spike, high_spike", [
    (0.8, -0.5),
    (-0.8, 0.5),
    (0.5, -0.8),
    (-0.5, 0.8),
], ids=["positive-low", "negative-low", "negative-high", "positive-high"])
def test_worst_deviation_either_sign_either_end(tmp_path, low_spike, high_spike):
    gain = straight_line()
    gain[10] += low_spike
    gain[50] += high_spike

    # Fit the hand-picked window independently
    window = slice(8, 53)
    fitted = np.polyfit(VCTRL[window], gain[window], 1)
    residual = gain[window] - np.polyval(fitted, VCTRL[window])
    worst = np.abs(residual).max()
    assert abs(residual.max() + residual.min()) > 0.2
    assert np.argmax(np.abs(residual)) + 8 == (10 if abs(low_spike) > abs(high_spike) else 50)
    print(f"expected linearity {worst:.6f} dB")

    figures = measure_file(write_curve(tmp_path / "spikes.txt", VCTRL, gain))
    assert figures["linearity_db"] == pytest.approx(worst, abs=PRINTED)
    assert figures["slope_db_per_v"] == pytest.approx(fitted[0], abs=PRINTED)


@pytest.mark.parametrize("gain, expected", [
    (34.0 - 80.0 * (VCTRL - 0.9), {"max_db": -14.0, "min_db": 34.0, "range_db": -48.0}),
    (-10.0 + 50.0 * (VCTRL - 0.9), {"max_db": 20.0, "min_db": -10.0, "range_db": 30.0}),
], ids=["falling", "narrow"])
def test_window_that_does_not_fit_leaves_out_linearity(tmp_path, gain, expected):
    result = run_script(write_curve(tmp_path / "curve.txt", VCTRL, gain))
    assert result.returncode == 0
    assert "linearity_db" not in result.stdout
    assert read_figures(result) == pytest.approx(expected, abs=PRINTED)
    assert "does not fit" in result.stderr
    print(result.stdout.strip())


def test_window_with_too_few_points_leaves_out_linearity(tmp_path):
    gain = 40.0 * np.tanh((VCTRL - CENTRE) / 0.07)

    # Confirm by hand that points 27 to 33 alone are in the window
    assert abs(gain[33]) < 18.0 < abs(gain[34]) and gain[-1] - gain[0] > 36.0

    result = run_script(write_curve(tmp_path / "step.txt", VCTRL, gain))
    assert result.returncode == 0
    assert "linearity_db" not in result.stdout
    assert set(read_figures(result)) == {"max_db", "min_db", "range_db"}
    assert "holds 7 points" in result.stderr


def test_row_order_does_not_change_figures(tmp_path):
    gain = cubic_bow(80.0, 200.0)
    forward = run_script(write_curve(tmp_path / "forward.txt", VCTRL, gain))
    assert forward.returncode == 0, forward.stderr
    print(forward.stdout.strip())

    # Reverse the rows, then shuffle them and the columns
    layouts = {"reversed": (np.arange(61)[::-1], ("index", "vctrl", "gain_db")),
               "shuffled": (np.random.default_rng(7).permutation(61),
                            ("gain_db", "index", "vctrl"))}
    for name, (order, columns) in layouts.items():
        path = write_curve(tmp_path / f"{name}.txt", VCTRL, gain, columns, order)
        result = run_script(path)
        assert result.returncode == 0, result.stderr
        assert result.stdout == forward.stdout
        print(f"{name} rows give the same figures")


@pytest.mark.parametrize("case, message", [
    ("gain_missing.txt", "cannot read"),
    ("gain_no_column.txt", "column 'gain_db'"),
    ("gain_garbled.txt", "'6.0O00'"),
    ("gain_nan.txt", "not a finite number"),
    ("gain_short.txt", "9 data rows"),
    ("gain_repeated.txt", "more than once"),
])
def test_bad_input_is_refused(case, message):
    result = run_script(CASES / case)
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert message in result.stderr


def test_default_file_comes_from_signoff_dir(tmp_path):
    write_curve(tmp_path / "gain_curve.txt", VCTRL, straight_line())
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = run_script(environment=environment)
    assert result.returncode == 0, result.stderr
    assert read_figures(result)["range_db"] == pytest.approx(48.0, abs=PRINTED)

    # Refuse to guess when neither is given
    environment.pop("SIGNOFF_DIR")
    result = run_script(environment=environment)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr
