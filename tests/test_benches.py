# Bench measurements against stand-ins with known answers

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TOP_INCLUDE = ".include ../spice/frictiongain.spice"
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)(?:\s|$)")
BOLTZMANN = 1.380649e-23

# Run a bench deck as written, with the top level swapped for a stand-in whose
# figures follow from a formula. signoff puts vdd in on real runs, so this does too.
def run_bench(tmp_path, bench, stub, params=None, replace=None):
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    assert TOP_INCLUDE in deck, f"{bench}.sp no longer includes the top level as expected"
    head = f".include {CASES / stub}\n.param vdd=1.8\n.temp 27\n"
    for name, value in (params or {}).items():
        head += f".param {name}={value}\n"
    deck = deck.replace(TOP_INCLUDE, head)
    for old, new in (replace or {}).items():
        assert old in deck, f"{old!r} is not in {bench}.sp"
        deck = deck.replace(old, new)
    assert shutil.which("ngspice"), "ngspice is needed to run the benches"
    path = tmp_path / f"{bench}.sp"
    path.write_text(deck)
    print(f"running {bench}.sp on {stub} with {params or {}}")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path,
                            capture_output=True, text=True, timeout=600)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    print(figures)
    return result, figures


# gain: a dB-linear law read back through the sweep, the file and the fit
def test_gain_reads_a_known_law(tmp_path):
    result, figures = run_bench(tmp_path, "gain", "stub_law.spice",
                                {"gain_at_min": -12, "slope": 75})
    assert result.returncode == 0
    curve = np.loadtxt(tmp_path / "gain_curve.txt", skiprows=1)
    assert curve.shape == (61, 2)
    assert curve[:, 1] == pytest.approx(-12 + 75 * (curve[:, 0] - 0.9), abs=1e-3)
    assert figures["offset_mv"] == pytest.approx(0, abs=1e-6)

    fit = subprocess.run(["python3", str(ROOT / "scripts" / "gainfit.py"),
                          str(tmp_path / "gain_curve.txt")], capture_output=True, text=True)
    assert fit.returncode == 0
    printed = dict(FIGURE.match(line).groups()[:2] for line in fit.stdout.splitlines())
    assert float(printed["max_db"]) == pytest.approx(33.0, abs=1e-3)
    assert float(printed["range_db"]) == pytest.approx(45.0, abs=1e-3)
    assert float(printed["linearity_db"]) == pytest.approx(0.0, abs=1e-3)


# ac: one pole, read as the -3 dB point against the 1 kHz gain
@pytest.mark.parametrize("pole_hz", [30e3, 120e3])
def test_ac_finds_a_known_pole(tmp_path, pole_hz):
    result, figures = run_bench(tmp_path, "ac", "stub_law.spice", {"pole_hz": pole_hz})
    assert result.returncode == 0
    # |H(f)| = 1/sqrt(1 + (f/p)^2); the corner is 3 dB below |H(1 kHz)|
    target = (1 + (1e3 / pole_hz) ** 2) * 10 ** 0.3 - 1
    expected = pole_hz * math.sqrt(target) / 1e3
    assert figures["bw_khz"] == pytest.approx(expected, rel=0.01)


# thd: a cubic term of known size at both ends of the control range
def cubic_thd(gain, cubic, amplitude):
    third = abs(cubic) * amplitude**3 / 4
    first = abs(gain * amplitude + 3 * cubic * amplitude**3 / 4)
    return 100 * third / first


def drive_for_400_mvpp(gain, cubic):
    drive = 0.2 / gain
    for _ in range(50):
        swing = 2 * abs(gain * drive + cubic * drive**3)
        drive = drive * 0.4 / swing
    return drive


def test_thd_of_a_known_cubic(tmp_path):
    # gain 40 dB at 1.5 V and -8 dB at 0.9 V, with about 2% of third harmonic at each
    cubic, cubic_low = -2.0e6, 3.2
    result, figures = run_bench(tmp_path, "thd", "stub_law.spice",
                                {"gain_at_min": -8, "slope": 80, "cubic": cubic, "cubic_low": cubic_low})
    assert result.returncode == 0

    # The deck corrects its drive until the output is 400 mVpp, so solve for that drive
    high = 10 ** (40 / 20)
    drive = drive_for_400_mvpp(high, cubic)
    assert 2 * abs(high * drive + cubic * drive**3) == pytest.approx(0.4, rel=1e-6)
    assert figures["max_gain_out_mvpp"] == pytest.approx(400, rel=0.002)
    assert figures["max_gain_pct"] == pytest.approx(cubic_thd(high, cubic, drive), rel=0.02)

    low = 10 ** (-8 / 20)
    assert figures["min_gain_pct"] == pytest.approx(cubic_thd(low, cubic_low, 0.1), rel=0.02)
    assert 1 < figures["max_gain_pct"] < 4 and 1 < figures["min_gain_pct"] < 4


def test_thd_counts_even_harmonics(tmp_path):
    # u^2 gives a second harmonic of square*U^2/2 against gain*U
    square = 30.0
    result, figures = run_bench(tmp_path, "thd", "stub_law.spice",
                                {"gain_at_min": -8, "slope": 0, "square": square})
    assert result.returncode == 0
    low = 10 ** (-8 / 20)
    expected = 100 * (square * 0.1**2 / 2) / (low * 0.1)
    assert figures["min_gain_pct"] == pytest.approx(expected, rel=0.02)



def test_thd_at_mid_control(tmp_path):
    # 16 dB at VCTRL = 1.2 V, where the stand-in takes cubic_low, sized for about 2%
    cubic_low = -500.0
    result, figures = run_bench(tmp_path, "thd", "stub_law.spice",
                                {"gain_at_min": -8, "slope": 80, "cubic_low": cubic_low})
    assert result.returncode == 0

    mid = 10 ** (16 / 20)
    drive = drive_for_400_mvpp(mid, cubic_low)
    assert figures["mid_gain_out_mvpp"] == pytest.approx(400, rel=0.002)
    assert figures["mid_gain_pct"] == pytest.approx(cubic_thd(mid, cubic_low, drive), rel=0.02)
    assert 1 < figures["mid_gain_pct"] < 4
    assert figures["max_gain_pct"] < 0.01


# noise: a resistor of known noise behind a noiseless gain, plus the 1 kohm sources
def test_noise_of_a_known_resistor(tmp_path):
    gain, rnoise = 10.0, 1e7
    result, figures = run_bench(tmp_path, "noise", "stub_noise.spice",
                                {"gain": gain, "rnoise": rnoise})
    assert result.returncode == 0
    four_kt = 4 * BOLTZMANN * (27 + 273.15)
    density = four_kt * (2e3 + rnoise / gain**2)
    expected = math.sqrt(density * (20e3 - 10)) * 1e6
    assert figures["input_uv"] == pytest.approx(expected, rel=0.02)


# power: a resistor across the supply
def test_power_of_a_known_load(tmp_path):
    result, figures = run_bench(tmp_path, "power", "stub_power.spice", {"rsupply": "54k"})
    assert result.returncode == 0
    expected = 1.8**2 / 54e3 * 1e6
    assert figures["supply_uw"] == pytest.approx(expected, rel=0.01)


# cmloop: two-pole loops with known phase margin, in both orders
def two_pole_margin(gm1, ra, ca, gm2, ro, co, rin=1e9):
    frequency = np.logspace(2, 9, 200001)
    s = 2j * np.pi * frequency
    za = ra / (1 + s * ra * ca)
    zo = 1 / (1 / ro + s * co + 1 / rin)
    loop = gm1 * gm2 * za * zo
    crossing = np.flatnonzero(np.abs(loop) < 1)[0]
    return 180 + np.degrees(np.angle(loop[crossing]))


@pytest.mark.parametrize("first, second", [((1e-12, 0.05e-12), (1e-12, 1e-12)),
                                           ((1e-12, 1e-12), (1e-12, 0.05e-12))],
                         ids=["wide-then-narrow", "narrow-then-wide"])
def test_cmloop_margins_of_known_loops(tmp_path, first, second):
    params = {"gm1": 1e-5, "ra": 1e6, "ca": first[0], "gm2": 1e-5, "ro": 1e6, "co": first[1],
              "gm1b": 1e-5, "rab": 1e6, "cab": second[0], "gm2b": 1e-5, "rob": 1e6, "cob": second[1]}
    result, figures = run_bench(tmp_path, "cmloop", "stub_loops.spice", params)
    assert result.returncode == 0
    expected1 = two_pole_margin(1e-5, 1e6, first[0], 1e-5, 1e6, first[1])
    expected2 = two_pole_margin(1e-5, 1e6, second[0], 1e-5, 1e6, second[1])
    assert abs(expected1 - expected2) > 10
    assert figures["pm_cell1_deg"] == pytest.approx(expected1, abs=1.0)
    assert figures["pm_cell2_deg"] == pytest.approx(expected2, abs=1.0)


# startup: settling against each common mode's own final value, in both orders
# Each cell is (tau, step at 10 us, steady offset from vcm). The offsets differ in sign
# and the negative one is larger, so the magnitude figure must take abs() before max().
SLOW = (50e-6, 0.3, 0.012)
FAST = (20e-6, -0.4, -0.018)


def startup_params(first, second, **more):
    params = {}
    for cell, (tau, step, offset) in (("1", first), ("2", second)):
        params.update({f"tau{cell}": tau, f"step{cell}": step, f"offset{cell}": offset})
    return {**params, **more}


@pytest.mark.parametrize("first, second", [(SLOW, FAST), (FAST, SLOW)], ids=["first-slow", "second-slow"])
def test_startup_settles_to_its_own_final_value(tmp_path, first, second):
    result, figures = run_bench(tmp_path, "startup", "stub_startup.spice", startup_params(first, second))
    assert result.returncode == 0

    # Measure 20 mV from the final value, where a reading against vcm would give 191 us
    expected = max(10e-6 + tau * math.log(abs(step) / 0.02) for tau, step, _ in (first, second)) * 1e6
    assert expected == pytest.approx(145.40, abs=0.01)
    assert figures["settle_us"] == pytest.approx(expected, rel=0.002)

    assert figures["cm_error_cell1_mv"] == pytest.approx(1000 * first[2], abs=0.01)
    assert figures["cm_error_cell2_mv"] == pytest.approx(1000 * second[2], abs=0.01)
    assert figures["cm_error_mv"] == pytest.approx(18.0, abs=0.01)


# a common mode that still moves at the end has no final value, so nothing is printed
def test_startup_without_a_final_value_fails(tmp_path):
    result, figures = run_bench(tmp_path, "startup", "stub_startup.spice",
                                startup_params(SLOW, FAST, ripple=0.005))
    assert "still moves" in result.stdout
    assert figures["drift_mv"] == pytest.approx(10.0, abs=0.1)
    for name in ("settle_us", "cm_error_cell1_mv", "cm_error_cell2_mv", "cm_error_mv"):
        assert name not in figures


# a top level without the common-mode nodes must print no figure
def test_startup_without_its_nodes_fails(tmp_path):
    result, figures = run_bench(tmp_path, "startup", "stub_power.spice")
    assert "error" in (result.stdout + result.stderr).lower()
    for name in ("settle_us", "cm_error_cell1_mv", "cm_error_cell2_mv", "cm_error_mv"):
        assert name not in figures


# function: the transient span between two known gains
def test_function_span_of_a_known_law(tmp_path):
    result, figures = run_bench(tmp_path, "function", "stub_law.spice",
                                {"gain_at_min": -6, "slope": 75})
    assert result.returncode == 0
    assert figures["span_db"] == pytest.approx(45.0, abs=0.05)
    assert figures["swing_max_mv"] == pytest.approx(5 * 10 ** (39 / 20), rel=0.01)


# split: square-law triode copies give back exactly the overdrive they were built with
SQUARE_LAW = {
    "xm dm g s b sky130_fd_pr__nfet_01v8 w={w} l={l} nf=1 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}":
        "bm dm s i = 1e-4*(v(g,s) - vt)*v(dm,s)",
    "xm dm g s b sky130_fd_pr__pfet_01v8 w={w} l={l} nf=1 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}":
        "bm s dm i = 1e-4*(v(s,g) - vt)*v(s,dm)",
}


def test_split_overdrive_and_headroom(tmp_path):
    result, figures = run_bench(tmp_path, "split", "stub_split.spice", {"vt": 0.5},
                                replace=SQUARE_LAW)
    assert result.returncode == 0
    lines = {
        "lo": {"vg1n": 1.10, "vg1nx": 0.80, "vg2a": 1.55, "vg2ax": 1.25, "vg2b": 1.45, "vg2bx": 1.15, "vg1p": 0.25},
        "hi": {"vg1n": 1.46, "vg1nx": 1.16, "vg2a": 1.07, "vg2ax": 0.77, "vg2b": 1.21, "vg2bx": 0.91, "vg1p": 0.10},
    }
    for end, levels in lines.items():
        for line, level in levels.items():
            assert figures[f"line_{line}_{end}_v"] == pytest.approx(level, abs=1e-6)
        expected = {
            "r1": levels["vg1n"] - 0.33 - 0.5, "r1x": levels["vg1nx"] - 0.33 - 0.5,
            "r2a": levels["vg2a"] - 0.41 - 0.5, "r2ax": levels["vg2ax"] - 0.41 - 0.5,
            "r2b": levels["vg2b"] - 0.39 - 0.5, "r2bx": levels["vg2bx"] - 0.39 - 0.5,
            "r1p": 1.35 - levels["vg1p"] - 0.5,
        }
        for device, overdrive in expected.items():
            assert figures[f"ov_{device}_{end}_v"] == pytest.approx(overdrive, abs=1e-4)

    # the worst headroom is vg2a's at minimum gain and vg1n's at maximum gain
    assert figures["line_headroom_lo_mv"] == pytest.approx(1000 * (1.8 - 1.55), abs=1e-3)
    assert figures["line_headroom_hi_mv"] == pytest.approx(1000 * (1.8 - 1.46), abs=1e-3)


# a bench whose top level gives no output must fail, not print a figure
def test_missing_output_fails(tmp_path):
    result, figures = run_bench(tmp_path, "thd", "stub_power.spice")
    assert "max_gain_pct" not in figures and "min_gain_pct" not in figures
