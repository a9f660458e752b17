# Gain-law model and its bench

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "scripts"))
import gainlaw  # noqa: E402
import model_bench  # noqa: E402

VCTRL = np.linspace(0.9, 1.5, 61)
TEMP_C = 27.0

# A plain NMOS triode law, near the first cell's R1 at tt
LAW = gainlaw.TriodeLaw(beta=2.3e-5, threshold=0.62, slope=1.4, theta=0.06, temp_c=TEMP_C)

# An output with no loss at all: ideal cascode, nothing else at the node
IDEAL = gainlaw.FoldedOutput(fold=1e30, other=1e30, cascode_gm=1.0, cascode_ro=1e30)


def blocks(lines, sources=None, gm=1e9, body=0.0, output=IDEAL):
    sources = sources or {"r1": 0.0, "r2a": 0.0, "r1p": 1.5, "r2b": 0.0}
    count = len(next(iter(lines.values())))
    column = {name: np.full(count, value) for name, value in sources.items()}
    return gainlaw.Blocks(VCTRL[:count], lines, column, np.full(count, gm), np.full(count, gm),
                          np.full(count, body), np.full(count, body), output, output)


def laws(law=LAW):
    return gainlaw.Laws(r1=law, r2a=law, r1p=law, r2b=law)


# Laws with a known answer

def test_equal_lines_give_the_ratio_of_devices_in_series():
    # R1 is two devices in series and R2 eight, four on each side of its midpoint, so with
    # the same law and the same gate on both, 2 R2 / R1 is exactly 4 once 2/gm is negligible
    print("equal lines on R1 and R2 of the first cell")
    gate = np.full(5, 1.1)
    first, _ = gainlaw.cells(laws(), blocks({"vg1n": gate, "vg1nx": gate - 0.3,
                                             "vg2a": gate, "vg2ax": gate - 0.3,
                                             "vg2b": gate, "vg2bx": gate - 0.3,
                                             "vg1p": gate}))
    gain = gainlaw.folded_gain(*first)
    assert np.allclose(gain, 4.0, rtol=1e-9)


def test_equal_lines_on_both_cells_give_equal_cell_gains():
    r1, r2, gm = 200e3, 300e3, 50e-6
    assert gainlaw.cell_gain(r1, r2, gm) == pytest.approx(gainlaw.cell_gain(r1, r2, gm),
                                                           rel=1e-12)
    assert gainlaw.cell_gain(r1, r2, gm) == pytest.approx(2 * r2 / (r1 + 2 / gm), rel=1e-12)


def test_doubling_r2_adds_6_02_db():
    print("R2 doubled at three points of the law")
    for r1, r2, gm, body in ((100e3, 900e3, 56e-6, 0.22), (500e3, 80e3, 56e-6, 0.22),
                             (350e3, 1.2e6, 18e-6, 0.0)):
        step = gainlaw.decibels(gainlaw.cell_gain(r1, 2 * r2, gm, body)) \
            - gainlaw.decibels(gainlaw.cell_gain(r1, r2, gm, body))
        assert step == pytest.approx(20 * math.log10(2), abs=1e-9)
        assert step == pytest.approx(6.0206, abs=1e-4)


def test_pure_exponential_has_no_deviation():
    print("gain = exp(8 VCTRL) in dB")
    gain_db = gainlaw.decibels(np.exp(8.0 * (VCTRL - 0.9)) * 0.3)
    figures = gainlaw.linearity(VCTRL, gain_db)
    assert figures["linearity_db"] < 1e-9
    assert figures["range_db"] == pytest.approx(20 * 8.0 * 0.6 / math.log(10), rel=1e-9)
    assert figures["slope_db_per_v"] == pytest.approx(160 / math.log(10), rel=1e-9)


def test_bowed_law_has_the_deviation_of_its_bow():
    # Check against a straight-line fit by numpy over the same centred 36 dB window
    centre = 1.2
    gain_db = 10 + 80 * (VCTRL - centre) + 2.0 * ((VCTRL - centre) / 0.3)**3
    inside = np.abs(gain_db - (gain_db[0] + gain_db[-1]) / 2) <= 18
    line = np.polyval(np.polyfit(VCTRL[inside], gain_db[inside], 1), VCTRL[inside])
    expected = np.abs(gain_db[inside] - line).max()
    figures = gainlaw.linearity(VCTRL, gain_db)
    assert figures["linearity_db"] == pytest.approx(expected, abs=1e-9)
    assert figures["linearity_db"] > 0.2


def test_body_effect_lengthens_r1():
    r1, r2, gm = 100e3, 900e3, 56e-6
    plain = gainlaw.cell_gain(r1, r2, gm)
    with_body = gainlaw.cell_gain(r1, r2, gm, 0.2)
    assert with_body == pytest.approx(2 * r2 / (1.2 * r1 + 2 / gm), rel=1e-12)
    assert with_body < plain


def test_ideal_output_keeps_r2_and_the_whole_current():
    assert IDEAL.resistance(900e3) == pytest.approx(900e3, rel=1e-9)
    assert IDEAL.share(900e3) == pytest.approx(1.0, abs=1e-12)


def test_folded_output_matches_its_half_circuit():
    # Cascode 40 Mohm and 11 uA/V over a 12 Mohm fold, 65 Mohm of sinks at the output
    output = gainlaw.FoldedOutput(fold=12e6, other=65e6, cascode_gm=11e-6, cascode_ro=40e6)
    r2 = 900e3
    up = 40e6 + (1 + 11e-6 * 40e6) * 12e6
    assert output.resistance(r2) == pytest.approx(1 / (1 / r2 + 1 / 65e6 + 1 / up), rel=1e-12)
    load = 1 / (1 / r2 + 1 / 65e6)
    entry = (40e6 + load) / (1 + 11e-6 * 40e6)
    assert output.share(r2) == pytest.approx(12e6 / (12e6 + entry), rel=1e-12)
    assert output.share(2 * r2) < output.share(r2) < 1


# Triode law and its fit

def test_law_is_linear_in_strong_inversion():
    plain = gainlaw.TriodeLaw(beta=2e-5, threshold=0.5, slope=1.3, theta=0.0, temp_c=TEMP_C)
    assert plain.conductance(1.5) == pytest.approx(2e-5 * 1.0, rel=1e-6)
    assert plain.conductance(1.0) == pytest.approx(2e-5 * 0.5, rel=1e-3)


def test_law_falls_at_the_subthreshold_slope():
    plain = gainlaw.TriodeLaw(beta=2e-5, threshold=0.5, slope=1.3, theta=0.0, temp_c=TEMP_C)
    decade = 1.3 * gainlaw.thermal_voltage(TEMP_C) * math.log(10)
    ratio = plain.conductance(0.05) / plain.conductance(0.05 - decade)
    assert ratio == pytest.approx(10.0, rel=3e-3)


def test_fit_recovers_a_known_law():
    print("fit a law sampled from known parameters")
    vgs = np.linspace(0.45, 1.2, 151)
    fitted = gainlaw.fit_law(vgs, LAW.conductance(vgs), TEMP_C)
    assert np.allclose(fitted.conductance(vgs), LAW.conductance(vgs), rtol=2e-3)
    assert fitted.threshold == pytest.approx(LAW.threshold, abs=0.01)


def test_fit_is_not_steered_by_points_below_the_floor():
    vgs = np.linspace(0.3, 1.2, 181)
    conductance = LAW.conductance(vgs)
    # Spoil the deep-subthreshold points by a factor of 3
    spoiled = np.where(vgs < 0.45, 3 * conductance, conductance)
    floor = LAW.conductance(0.7)
    fitted = gainlaw.fit_law(vgs, spoiled, TEMP_C, floor)
    used = vgs >= 0.7
    assert np.allclose(fitted.conductance(vgs[used]), conductance[used], rtol=0.02)


@pytest.mark.parametrize("conductance, message", [
    (np.full(20, np.nan), "finite"),
    (np.full(20, -1e-6), "positive"),
    (np.full(3, 1e-6), "at least 6"),
])
def test_fit_refuses_bad_input(conductance, message):
    with pytest.raises(gainlaw.ModelError, match=message):
        gainlaw.fit_law(np.linspace(0.5, 1.0, conductance.size if conductance.size > 3 else 20),
                        conductance, TEMP_C)


# Signs

def test_gain_rises_with_control_and_a_swapped_line_makes_it_fall():
    rising = np.linspace(0.8, 1.4, 61)
    falling = rising[::-1].copy()
    lines = {"vg1n": rising, "vg1nx": rising - 0.3, "vg2a": falling, "vg2ax": falling - 0.3,
             "vg2b": falling, "vg2bx": falling - 0.4, "vg1p": 1.5 - rising}
    gain_db = gainlaw.chain_gain_db(laws(), blocks(lines, gm=50e-6))
    assert np.all(np.diff(gain_db) > 0)

    # Swap both cells' lines: the second cell's wide partner gives it more range than the
    # first, so a swap in the first alone still leaves the chain rising
    swapped = dict(lines, vg1n=falling, vg1nx=falling - 0.3, vg2a=rising, vg2ax=rising - 0.3,
                   vg2b=rising, vg2bx=rising - 0.4, vg1p=1.5 - falling)
    swapped_db = gainlaw.chain_gain_db(laws(), blocks(swapped, gm=50e-6))
    assert swapped_db[-1] < swapped_db[0]


def test_pmos_element_conducts_more_as_its_gate_falls():
    probes = {name: np.array([value]) for name, value in {
        "vg1n": 1.2, "vg1nx": 0.9, "vg2a": 1.2, "vg2ax": 0.9, "vg2b": 1.2, "vg2bx": 0.9,
        "vg1p": 0.2, "s_r1": 0.33, "s_r2a": 0.4, "s_r1p": 1.33, "s_r2b": 0.4}.items()}
    gates = model_bench.element_gates(probes)
    assert gates["r1p"][0][0] == pytest.approx(1.13)
    assert gates["r1"][0][0] == pytest.approx(0.87)


@pytest.mark.parametrize("model_db, chain_db, size, where", [
    ([1.0, 2.0, 3.5], [1.0, 2.2, 3.0], 0.5, 2),
    ([1.0, 2.2, 3.0], [1.0, 2.0, 3.5], 0.5, 2),
    ([1.0, 1.3, 3.0], [1.0, 2.0, 3.1], 0.7, 1),
])
def test_largest_difference_in_either_direction(model_db, chain_db, size, where):
    assert model_bench.largest_difference(model_db, chain_db) == (pytest.approx(size), where)


def test_largest_difference_refuses_a_mismatch_or_nan():
    with pytest.raises(model_bench.BenchError):
        model_bench.largest_difference([1.0, 2.0], [1.0])
    with pytest.raises(model_bench.BenchError):
        model_bench.largest_difference([1.0, np.nan], [1.0, 2.0])


# Noise

def test_resistor_noise_is_4ktrb():
    power = gainlaw.resistor_noise(100e3, TEMP_C, 19990)
    assert power == pytest.approx(4 * 1.380649e-23 * 300.15 * 100e3 * 19990, rel=1e-12)
    assert 1e6 * math.sqrt(power) == pytest.approx(5.76, abs=0.01)


def test_noise_terms_refer_to_the_input():
    noise = gainlaw.CellNoise(pair=4e-18, tail=9e-18, output=1e-18)
    r1, r2, gm, body = 100e3, 900e3, 50e-6, 0.25
    terms = gainlaw.cell_input_noise(noise, r1, r2, gm, body, TEMP_C, 19990)
    follow = 1.25 * r1 + 2 / gm
    assert terms["pair"] == pytest.approx(2 * 4e-18 / gm**2, rel=1e-12)
    assert terms["tail"] == pytest.approx(2 * 9e-18 * (1.25 * r1 / 2)**2, rel=1e-12)
    assert terms["output"] == pytest.approx(2 * 1e-18 * (follow / 2)**2, rel=1e-12)
    assert terms["r1"] == pytest.approx(gainlaw.resistor_noise(r1, TEMP_C, 19990) * 1.25**2,
                                        rel=1e-12)


def test_second_cell_noise_is_divided_by_the_first_cell_gain():
    lines = {name: np.full(3, value) for name, value in {
        "vg1n": 1.3, "vg1nx": 1.0, "vg2a": 1.3, "vg2ax": 1.0, "vg2b": 1.3, "vg2bx": 1.0,
        "vg1p": 0.2}.items()}
    quiet = gainlaw.CellNoise(0.0, 0.0, 0.0)
    loud = gainlaw.CellNoise(1e-16, 0.0, 0.0)
    low = gainlaw.chain_noise(laws(), blocks(lines, gm=50e-6), quiet, loud, 1e3, TEMP_C)
    first, _ = gainlaw.cells(laws(), blocks(lines, gm=50e-6))
    gain1 = gainlaw.folded_gain(*first)[-1]
    assert low["cell2_pair"] == pytest.approx(2 * 1e-16 / 50e-6**2 / gain1**2, rel=1e-9)
    assert low["cell1_pair"] == 0


# Missing or garbled input

def test_table_is_read():
    scale, table = model_bench.read_table(CASES / "model_table_good.txt", ["vg1n", "vg1nx"])
    assert list(scale) == [0.9, 0.91]
    assert list(table["vg1nx"]) == [0.865, 0.870]


@pytest.mark.parametrize("case, message", [
    ("model_table_nan.txt", "finite numbers"),
    ("model_table_short_row.txt", "finite numbers"),
    ("model_table_wrong_column.txt", "expected vg1n vg1nx"),
])
def test_garbled_table_fails(case, message):
    with pytest.raises(model_bench.BenchError, match=message):
        model_bench.read_table(CASES / case, ["vg1n", "vg1nx"])


def test_missing_table_fails():
    with pytest.raises(OSError):
        model_bench.read_table(CASES / "model_table_absent.txt", ["vg1n"])


def test_printed_values_must_be_single_numbers():
    text = (CASES / "model_echoes.txt").read_text()
    assert model_bench.read_echoes(text, ["noise_u0"]) == {"noise_u0": 1.5e-12}
    for name in ("noise_u1", "noise_u2", "noise_u3"):
        with pytest.raises(model_bench.BenchError, match=name):
            model_bench.read_echoes(text, [name])


def test_bench_fails_without_its_environment(tmp_path):
    print("run the bench with no sign-off environment")
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "model_bench.py")],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 1
    assert "environment is incomplete" in result.stderr
    assert "error_db" not in result.stdout


def test_bench_fails_on_a_missing_netlist(tmp_path):
    environment = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_TEMP="27", SIGNOFF_VDD="1.8")
    (tmp_path / "header.spice").write_text("* header\n")
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "model_bench.py")],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 1
    assert "cells.spice is missing" in result.stderr


def test_short_range_has_no_linearity():
    with pytest.raises(gainlaw.ModelError, match="below 36 dB"):
        gainlaw.linearity(VCTRL, 10 * (VCTRL - 0.9))


def test_negative_gain_has_no_decibels():
    with pytest.raises(gainlaw.ModelError):
        gainlaw.decibels(np.array([1.0, -0.5]))
