import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

GOOD_LINE = "{:e} 0.1 0 0.5 0 0.5 0 0.1 0\n"


def run_post(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "measure.post", *arguments], cwd=ROOT, capture_output=True, text=True, timeout=60
    )


def write_touchstone(path, frequencies):
    path.write_text("# Hz S RI R 50\n" + "".join(GOOD_LINE.format(f) for f in frequencies))


def test_sparam_missing_files(tmp_path):
    result = run_post("sparam", str(tmp_path))
    assert result.returncode != 0
    assert "band.s2p: no such file" in result.stderr
    assert result.stdout == ""


def test_sparam_cut_file(tmp_path):
    (tmp_path / "band.s2p").write_text((CASES / "cut_line.s2p").read_text())
    write_touchstone(tmp_path / "wide.s2p", [0.1e9, 10e9, 20e9])
    result = run_post("sparam", str(tmp_path))
    assert result.returncode != 0
    assert "not a readable Touchstone file" in result.stderr


def test_sparam_band_not_covered(tmp_path):
    write_touchstone(tmp_path / "band.s2p", [5.15e9, 5.5e9, 5.85e9])
    write_touchstone(tmp_path / "wide.s2p", [0.1e9, 10e9, 19.95e9])
    result = run_post("sparam", str(tmp_path))
    assert result.returncode != 0
    assert "do not cover" in result.stderr
    assert result.stdout == ""


def test_noise_missing_and_garbled(tmp_path):
    result = run_post("noise", str(tmp_path), "--source-ohms", "50")
    assert result.returncode != 0
    assert "noise.txt: no such file" in result.stderr

    (tmp_path / "noise.txt").write_text((CASES / "noise_with_text.txt").read_text())
    result = run_post("noise", str(tmp_path), "--source-ohms", "50")
    assert result.returncode != 0
    assert "not a pair of numbers" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("ohms", ["0", "-50"])
def test_noise_bad_source(tmp_path, ohms):
    (tmp_path / "noise.txt").write_text(" 5.15e9 1.9e-9\n 5.5e9 1.9e-9\n 5.85e9 1.9e-9\n")
    result = run_post("noise", str(tmp_path), "--source-ohms", ohms)
    assert result.returncode != 0
    assert "not positive" in result.stderr


def test_noise_needs_source_resistance(tmp_path):
    result = run_post("noise", str(tmp_path))
    assert result.returncode != 0
    assert "--source-ohms" in result.stderr
