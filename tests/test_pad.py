import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import noise, sparam

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

LOSS_DB = 6.0
LOSS = 10 ** (LOSS_DB / 10)
PAD_KELVIN = 273.15 + 85


def run_ngspice(deck, folder):
    executable = shutil.which("ngspice")
    if executable is None:
        pytest.fail("ngspice is not on the PATH")

    (folder / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(
        [executable, "-b", str(CASES / deck)], cwd=folder, env=environment, capture_output=True, text=True, timeout=120
    )
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def run_post(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "measure.post", *arguments], cwd=ROOT, capture_output=True, text=True, timeout=60
    )


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


@pytest.fixture(scope="module")
def sparam_run(tmp_path_factory):
    return run_ngspice("pad_sparam.cir", tmp_path_factory.mktemp("pad_sparam"))


@pytest.fixture(scope="module")
def noise_run(tmp_path_factory):
    return run_ngspice("pad_noise.cir", tmp_path_factory.mktemp("pad_noise"))


def test_pad_gain_and_match(sparam_run):
    band = sparam.read_touchstone(sparam_run / "band.s2p")
    assert len(band.f) == 15
    assert sparam.worst_s21_db(band, 5.15e9, 5.85e9) == pytest.approx(-LOSS_DB, abs=1e-4)
    assert sparam.worst_s11_db(band, 5.15e9, 5.85e9) < -60
    assert sparam.worst_s22_db(band, 5.15e9, 5.85e9) < -60


def test_pad_rollett(sparam_run):
    wide = sparam.read_touchstone(sparam_run / "wide.s2p")
    assert sparam.worst_k(wide, 0.1e9, 20e9) == pytest.approx((LOSS + 1 / LOSS) / 2, rel=1e-5)
    assert sparam.worst_delta(wide, 0.1e9, 20e9) == pytest.approx(1 / LOSS, rel=1e-5)


def test_pad_sparam_post(sparam_run):
    result = run_post("sparam", str(sparam_run))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["s21_db", "s11_db", "s22_db", "k", "delta"]
    assert values["s21_db"] == pytest.approx(-LOSS_DB, abs=1e-3)
    assert values["s11_db"] < -60
    assert values["k"] == pytest.approx((LOSS + 1 / LOSS) / 2, rel=1e-4)
    assert values["delta"] == pytest.approx(1 / LOSS, rel=1e-4)


def test_pad_noise_figure_at_85c(noise_run):
    expected_db = 10 * np.log10(1 + (LOSS - 1) * PAD_KELVIN / 290)

    frequency, density = noise.read_noise(noise_run / "noise.txt")
    assert len(frequency) == 15
    assert noise.worst_noise_figure_db(frequency, density, 50, 5.15e9, 5.85e9) == pytest.approx(expected_db, abs=1e-3)

    result = run_post("noise", str(noise_run), "--source-ohms", "50")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["nf_db", "nf_mid_db"]
    assert values["nf_db"] == pytest.approx(expected_db, abs=1e-3)
    assert values["nf_mid_db"] == pytest.approx(expected_db, abs=1e-3)


@pytest.fixture(scope="module")
def quiet_source_run(tmp_path_factory):
    return run_ngspice("pad_noise_quiet_source.cir", tmp_path_factory.mktemp("pad_noise_quiet_source"))


def test_pad_noise_figure_at_85c_quiet_source(quiet_source_run):
    expected_db = 10 * np.log10(1 + (LOSS - 1) * PAD_KELVIN / 290)

    frequency, density = noise.read_noise(quiet_source_run / "noise.txt")
    assert noise.worst_noise_figure_db(frequency, density, 50, 5.15e9, 5.85e9, noiseless_source=True) == pytest.approx(
        expected_db, abs=1e-3
    )

    # read as if the source noise were in the density, the figure is far too low
    assert noise.worst_noise_figure_db(frequency, density, 50, 5.15e9, 5.85e9) < expected_db - 1

    result = run_post("noise", str(quiet_source_run), "--source-ohms", "50", "--noiseless-source")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["nf_db"] == pytest.approx(expected_db, abs=1e-3)
