import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
TONE_HZ = 5.5e9


def run_script(name, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / name)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def figures(stdout):
    return {name: float(value) for name, value in (line.split(" = ") for line in stdout.splitlines())}


def write_tone(path, source_peak, output_peak):
    time = np.linspace(0, 80e-9, 40001)
    tone = source_peak * np.sin(2 * np.pi * TONE_HZ * time)
    output = output_peak * np.sin(2 * np.pi * TONE_HZ * time + 0.7)
    np.savetxt(path, np.column_stack([time, tone, output]), header="time v(tone) v(rfout)", comments="")


def test_vce_compression(tmp_path):
    write_tone(tmp_path / "small.txt", 0.006325, 0.0632)
    write_tone(tmp_path / "large.txt", 0.05024, 0.05024 * 0.0632 / 0.006325 * 0.9)
    result = run_script("vce_hg.py", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["gain_small_db"] == pytest.approx(20 * np.log10(2 * 0.0632 / 0.006325), abs=0.01)
    assert values["compression_22dbm_db"] == pytest.approx(20 * np.log10(1 / 0.9), abs=0.01)


def test_vce_expansion_reads_negative(tmp_path):
    write_tone(tmp_path / "small.txt", 0.006325, 0.0632)
    write_tone(tmp_path / "large.txt", 0.05024, 0.05024 * 0.0632 / 0.006325 * 1.1)
    values = figures(run_script("vce_hg.py", tmp_path).stdout)
    assert values["compression_22dbm_db"] == pytest.approx(20 * np.log10(1 / 1.1), abs=0.01)


def test_vce_large_tone_read_before_settling_fails(tmp_path):
    write_tone(tmp_path / "small.txt", 0.006325, 0.0632)
    np.savetxt(tmp_path / "large.txt", np.loadtxt(tmp_path / "small.txt", skiprows=1)[:3001],
               header="time v(tone) v(rfout)", comments="")
    result = run_script("vce_hg.py", tmp_path)
    assert result.returncode != 0
    assert "outside the data" in result.stderr


def test_vce_missing_run(tmp_path):
    write_tone(tmp_path / "small.txt", 0.006325, 0.0632)
    result = run_script("vce_hg.py", tmp_path)
    assert result.returncode != 0
    assert "large.txt" in result.stderr
    assert result.stdout == ""


def step(time, edges):
    """0 or 1 from a list of (time, level) changes."""
    level = np.zeros_like(time)
    for when, value in edges:
        level[time >= when] = value
    return level


def write_modes(path, gains_db, off_ready=True, tone_stops=None):
    time = np.arange(0, 1020e-9, 10e-12)
    core_on = 1.2 * step(time, [(130e-9, 1), (430e-9, 0)])
    byp_on = 1.2 * step(time, [(455e-9, 1), (750e-9, 0)])
    ready = 1.2 * step(time, [(330e-9, 1), (430e-9, 0), (655e-9, 1), (750e-9, 0)] + [(975e-9, 1)] * off_ready)
    tone = 0.02 * np.sin(2 * np.pi * TONE_HZ * time)
    if tone_stops is not None:
        tone[time > tone_stops] = 0
    factor = np.full_like(time, 10 ** (gains_db["off"] / 20) / 2)
    factor[(time >= 130e-9) & (time < 430e-9)] = 10 ** (gains_db["hg"] / 20) / 2
    factor[(time >= 455e-9) & (time < 750e-9)] = 10 ** (gains_db["lg"] / 20) / 2
    table = np.column_stack([time, tone, factor * tone, ready, core_on, byp_on, np.full_like(time, 1.2),
                             np.full_like(time, 1e-6)])
    names = "time v(tone) v(rfout) v(ready) v(core_on) v(byp_on) v(vdd_lv) v(xdut.xcore.tap)"
    np.savetxt(path, table, header=names, comments="")


def test_modes_windows(tmp_path):
    write_modes(tmp_path / "modes.txt", {"hg": 15.0, "lg": -3.0, "off": -30.0})
    result = run_script("modes.py", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["gain_hg_db"] == pytest.approx(15.0, abs=0.02)
    assert values["gain_lg_db"] == pytest.approx(-3.0, abs=0.02)
    assert values["gain_off_db"] == pytest.approx(-30.0, abs=0.05)
    assert values["ready_hg"] == 1 and values["ready_lg"] == 1 and values["ready_off"] == 1
    assert values["v_tap_before_hg"] == pytest.approx(1e-6, rel=1e-3)
    assert values["modes_ok"] == 3


def test_modes_low_gain_above_window(tmp_path):
    write_modes(tmp_path / "modes.txt", {"hg": 15.0, "lg": 1.0, "off": -30.0})
    values = figures(run_script("modes.py", tmp_path).stdout)
    assert values["modes_ok"] == 2


def test_modes_off_without_ready(tmp_path):
    write_modes(tmp_path / "modes.txt", {"hg": 15.0, "lg": -3.0, "off": -30.0}, off_ready=False)
    result = run_script("modes.py", tmp_path)
    assert result.returncode != 0
    assert "READY rising in off" in result.stderr


def test_modes_tone_cut_in_a_window(tmp_path):
    write_modes(tmp_path / "modes.txt", {"hg": 15.0, "lg": -3.0, "off": -30.0}, tone_stops=340e-9)
    result = run_script("modes.py", tmp_path)
    assert result.returncode != 0
    assert "not whole" in result.stderr


def test_modes_garbled(tmp_path):
    (tmp_path / "modes.txt").write_text("time v(tone)\n0 1\n")
    result = run_script("modes.py", tmp_path)
    assert result.returncode != 0
    assert "columns" in result.stderr


def write_wake(path, ready_gain_db, settled_gain_db, ready_at=502.6e-9, burst_ends=527e-9):
    time = np.arange(0, 830e-9, 10e-12)
    pd = 1.2 * (1 - step(time, [(110e-9, 1)]))
    ready = 1.2 * step(time, [(ready_at, 1)])
    burst = step(time, [(492e-9, 1), (burst_ends, 0), (792e-9, 1), (827e-9, 0)])
    tone = 0.02 * np.sin(2 * np.pi * TONE_HZ * time) * burst
    gain = np.where(time < 700e-9, 10 ** (ready_gain_db / 20), 10 ** (settled_gain_db / 20)) / 2
    table = np.column_stack([time, tone, gain * tone, ready, pd, np.full_like(time, 1.2), np.full_like(time, 0.8)])
    np.savetxt(path, table, header="time v(tone) v(rfout) v(ready) v(pd) v(vdd_lv) v(iref)", comments="")


def test_wake_time_and_gain_error(tmp_path):
    write_wake(tmp_path / "wake.txt", 17.3, 17.6)
    result = run_script("wake.py", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["wake_time_ns"] == pytest.approx(392.6, abs=0.05)
    assert values["gain_ready_db"] == pytest.approx(17.3, abs=0.02)
    assert values["gain_settled_db"] == pytest.approx(17.6, abs=0.02)
    assert values["gain_error_db"] == pytest.approx(0.3, abs=0.02)


def test_wake_gain_error_either_way(tmp_path):
    write_wake(tmp_path / "wake.txt", 17.6, 17.3)
    values = figures(run_script("wake.py", tmp_path).stdout)
    assert values["gain_error_db"] == pytest.approx(0.3, abs=0.02)


def test_wake_ready_outside_the_burst(tmp_path):
    write_wake(tmp_path / "wake.txt", 17.6, 17.6, ready_at=520e-9)
    result = run_script("wake.py", tmp_path)
    assert result.returncode != 0
    assert "not whole" in result.stderr


def test_wake_without_ready(tmp_path):
    write_wake(tmp_path / "wake.txt", 17.6, 17.6, ready_at=1e-6)
    result = run_script("wake.py", tmp_path)
    assert result.returncode != 0
    assert "READY rising" in result.stderr
