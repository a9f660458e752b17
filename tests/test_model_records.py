# Model records table

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "model_records.py"
CASES = ROOT / "tests" / "cases"


def make_records(tmp_path, corners="cold,hot", samples=4,
                 samples_values=CASES / "model_records_samples.csv"):
    output = tmp_path / "records.rst"
    command = [sys.executable, str(SCRIPT), str(output), "--config",
               str(CASES / "model_records.toml"),
               "--corners-values", str(CASES / "model_records_corners.csv"),
               "--samples-values", str(samples_values), "--corners", corners,
               "--samples", str(samples), "--row", "model_linearity_fine",
               "--samples-row", "model_linearity_fine_mismatch", "--command", "signoff sim X"]
    print("running", " ".join(command[1:]))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result, output


def test_records_list_each_corner_and_the_spread(tmp_path):
    result, output = make_records(tmp_path)
    assert result.returncode == 0
    text = output.read_text()
    assert "   * - cold\n     - 1.200\n     - met" in text
    assert "   * - hot\n     - 1.600\n     - missed" in text
    assert "mean 1.050 dB" in text
    assert "from 0.500 dB to 1.700 dB (sample 2)" in text
    assert "1 samples miss the limit: 2." in text
    assert "corners missed: hot" in result.stdout


def test_corner_order_follows_the_command(tmp_path):
    result, output = make_records(tmp_path, corners="hot,cold")
    text = output.read_text()
    assert text.index("* - hot") < text.index("* - cold")


def test_missing_corner_fails(tmp_path):
    result, output = make_records(tmp_path, corners="cold,warm")
    assert result.returncode == 2
    assert "no value at warm" in result.stderr
    assert not output.exists()


def test_missing_samples_fail(tmp_path):
    result, _ = make_records(tmp_path, samples=5)
    assert result.returncode == 2
    assert "has 4 samples, 5 were asked for" in result.stderr


def test_garbled_values_fail(tmp_path):
    result, _ = make_records(tmp_path, samples_values=CASES / "model_records_samples_garbled.csv")
    assert result.returncode == 2
    assert "not a finite number" in result.stderr


def test_missing_values_file_fails(tmp_path):
    result, _ = make_records(tmp_path, samples_values=CASES / "model_records_absent.csv")
    assert result.returncode == 2
    assert "cannot read" in result.stderr
