# Typical-corner summary

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "typical.py"
CASES = ROOT / "tests" / "cases"
CONFIG = CASES / "typical.toml"
PENDING = CASES / "typical_pending"

sys.path.insert(0, str(ROOT / "scripts"))
import typical  # noqa: E402


def read_case(name):
    return typical.read_log(CASES / name)


# Lay out saved logs as a run folder and summarise them
def summarise(tmp_path, logs, pending=PENDING, config=CONFIG):
    out = tmp_path / "out"
    out.mkdir(exist_ok=True)
    benches = []
    for bench, case in logs:
        if case:
            shutil.copy(CASES / case, out / f"{bench}.log")
        benches.append(bench)
    command = [sys.executable, str(SCRIPT), "--logs", "--out", str(out), "--config", str(config),
               "--pending", str(pending), *benches]
    print("running", " ".join(command[1:]))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def last_line(result):
    return result.stdout.strip().splitlines()[-1]


# classify: one bench's output
def test_stretch_miss_is_no_miss():
    text, returncode = read_case("typical_gain_log.txt")
    missed, goals, reasons = typical.classify(text, returncode, {"range_stretch"})
    assert (missed, goals, reasons) == ([], ["range_stretch"], [])


def test_missed_rows_are_named():
    text, returncode = read_case("typical_split_log.txt")
    assert returncode == 1
    missed, goals, reasons = typical.classify(text, returncode, set())
    assert (missed, goals, reasons) == (["r2a_floor", "r2b_floor"], [], [])


def test_ngspice_error_is_a_failed_run():
    text, returncode = read_case("typical_startup_error_log.txt")
    missed, goals, reasons = typical.classify(text, returncode, set())
    assert missed == []
    assert reasons == ["row startup not measured", "row cm_error not measured"]


def test_cut_output_is_a_failed_run():
    text, returncode = read_case("typical_startup_cut_log.txt")
    missed, goals, reasons = typical.classify(text, returncode, set())
    assert "the output has no closing line" in reasons and "no row was judged" in reasons


def test_exit_code_must_agree_with_rows():
    # A stretch row named as binding, and every row met under exit 1
    text, _ = read_case("typical_gain_log.txt")
    assert typical.classify(text, 0, set())[2] == ["signoff exited 0 with range_stretch missed"]
    assert typical.classify(text, 1, {"range_stretch"})[2] == ["signoff exited 1 with every row met"]
    assert typical.classify(text, 2, {"range_stretch"})[2] == ["signoff exited 2"]


def test_pending_keys():
    keys = typical.read_pending(PENDING)
    assert typical.is_pending("frictiongain", "r2a_floor", keys)
    assert typical.is_pending("frictiongain", "r2b_floor", keys)
    assert not typical.is_pending("frictiongain", "r1_floor", keys)
    assert not typical.is_pending("other", "r2a_floor", keys)


def test_config_follows_include():
    assert typical.read_config(CONFIG, ROOT) == ("frictiongain", {"range_stretch"})


# the closing line, with unequal benches in both orders
@pytest.mark.parametrize("logs, expected", [
    ([("split", "typical_split_log.txt"), ("startup", "typical_startup_error_log.txt")],
     "typical: missed rows in split; failed runs in startup"),
    ([("startup", "typical_startup_error_log.txt"), ("split", "typical_split_log.txt")],
     "typical: missed rows in split; failed runs in startup"),
    ([("gain", "typical_gain_log.txt"), ("split", "typical_split_log.txt"), ("startup", "typical_startup_cut_log.txt")],
     "typical: missed rows in split; failed runs in startup"),
], ids=["missed-then-failed", "failed-then-missed", "cut-output"])
def test_failed_run_names_the_bench_and_fails(tmp_path, logs, expected):
    result = summarise(tmp_path, logs)
    assert last_line(result) == expected
    assert result.returncode == 1


def test_pending_misses_exit_zero(tmp_path):
    result = summarise(tmp_path, [("gain", "typical_gain_log.txt"), ("split", "typical_split_log.txt")])
    assert last_line(result) == "typical: missed rows in split; failed runs in none"
    assert "gain: row range_stretch missed, a stretch row that gates nothing" in result.stdout
    assert result.returncode == 0


def test_miss_outside_pending_fails(tmp_path):
    result = summarise(tmp_path, [("split", "typical_split_log.txt")], pending=CASES / "typical_pending_short")
    assert "split: row r2b_floor missed and not in" in result.stdout
    assert last_line(result) == "typical: missed rows in split; failed runs in none"
    assert result.returncode == 1


# missing or garbled input
def test_missing_log_fails(tmp_path):
    result = summarise(tmp_path, [("gain", "typical_gain_log.txt"), ("ac", None)])
    assert last_line(result) == "typical: missed rows in none; failed runs in ac"
    assert result.returncode == 1


def test_log_without_exit_line_fails(tmp_path):
    result = summarise(tmp_path, [("noise", "typical_noise_untrailed_log.txt")])
    assert "does not end with the line 'exit N'" in result.stdout
    assert last_line(result) == "typical: missed rows in none; failed runs in noise"
    assert result.returncode == 1


def test_missing_config_fails(tmp_path):
    result = summarise(tmp_path, [("gain", "typical_gain_log.txt")], config=tmp_path / "none.toml")
    assert "cannot read" in result.stderr
    assert result.returncode == 2


def test_missing_signoff_fails(tmp_path):
    command = [sys.executable, str(SCRIPT), "--out", str(tmp_path), "--config", str(CONFIG),
               "--pending", str(PENDING), "--signoff", str(tmp_path / "no-signoff"), "gain"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert last_line(result) == "typical: missed rows in none; failed runs in gain"
    assert result.returncode == 1
    assert (tmp_path / "gain.log").read_text().endswith("exit 127\n")
