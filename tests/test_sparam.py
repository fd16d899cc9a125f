from pathlib import Path

import numpy as np
import pytest
import skrf

from measure import MeasurementError
from measure import sparam

CASES = Path(__file__).resolve().parent / "cases"


def network(frequency, s11, s21, s12, s22):
    frequency = np.asarray(frequency, dtype=float)
    s = np.empty((frequency.size, 2, 2), dtype=complex)
    s[:, 0, 0] = s11
    s[:, 1, 0] = s21
    s[:, 0, 1] = s12
    s[:, 1, 1] = s22
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=50)


def test_unstable_two_port():
    frequency = [5.0e9, 5.5e9, 6.0e9]
    amplifier = network(frequency, 0.5, 4.0, 0.2, 0.5)

    # K = (1 - 0.25 - 0.25 + 0.55^2) / (2 * 0.8)
    assert sparam.worst_k(amplifier, 5.0e9, 6.0e9) == pytest.approx(0.8025 / 1.6, rel=1e-9)
    assert sparam.worst_delta(amplifier, 5.0e9, 6.0e9) == pytest.approx(0.55, rel=1e-9)


def test_passive_lossy_two_port():
    frequency = np.linspace(0.1e9, 20e9, 21)

    # matched 3 dB pad behind a line
    through = np.sqrt(0.5) * np.exp(-1j * frequency / 4e9)
    pad = network(frequency, 0, through, through, 0)

    k, delta = sparam.rollett(pad)
    assert np.all(k > 1) and np.all(delta < 1)
    assert sparam.worst_k(pad, 0.1e9, 20e9) == pytest.approx(1.25, rel=1e-9)
    assert sparam.worst_delta(pad, 0.1e9, 20e9) == pytest.approx(0.5, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_band_worst_ignores_points_outside(order):
    frequency = [5.0e9, 5.15e9, 5.5e9, 5.85e9, 6.0e9]
    s21 = 10 ** (np.array([0.0, 12.0, 15.0, 13.0, 0.0])[::order] / 20)
    s11 = 10 ** (np.array([0.0, -9.0, -20.0, -12.0, 0.0])[::order] / 20)
    amplifier = network(frequency, s11, s21, 0.01, s11)

    assert sparam.worst_s21_db(amplifier, 5.15e9, 5.85e9) == pytest.approx(12.0)
    assert sparam.worst_s11_db(amplifier, 5.15e9, 5.85e9) == pytest.approx(-9.0)
    assert sparam.worst_s22_db(amplifier, 5.15e9, 5.85e9) == pytest.approx(-9.0)


def test_coverage():
    sparam.check_coverage([5.15e9, 5.5e9, 5.85e9], 5.15e9, 5.85e9)

    # decade sweep ending at 19.95 GHz
    decade = 0.1e9 * 10 ** (np.arange(47) / 20)
    with pytest.raises(MeasurementError, match="do not cover"):
        sparam.check_coverage(decade, 0.1e9, 20e9)
    with pytest.raises(MeasurementError, match="do not cover"):
        sparam.check_coverage([5.2e9, 5.5e9, 5.85e9], 5.15e9, 5.85e9)
    with pytest.raises(MeasurementError, match="do not cover"):
        sparam.check_coverage([1e9, 10e9], 5.15e9, 5.85e9)


def test_reads_port_order(tmp_path):
    path = tmp_path / "amplifier.s2p"
    path.write_text(
        "# Hz S RI R 50\n"
        " 5.5e9  0.1 0.0  -3.0 0.5  0.02 0.0  0.3 -0.1\n"
        " 5.6e9  0.1 0.0  -3.0 0.5  0.02 0.0  0.3 -0.1\n"
    )
    amplifier = sparam.read_touchstone(path)
    assert amplifier.s[0, 1, 0] == complex(-3.0, 0.5)
    assert amplifier.s[0, 0, 1] == complex(0.02, 0.0)
    assert amplifier.s[0, 1, 1] == complex(0.3, -0.1)
    assert np.all(amplifier.z0 == 50)


def test_missing_touchstone(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        sparam.read_touchstone(tmp_path / "band.s2p")


def test_empty_touchstone(tmp_path):
    path = tmp_path / "band.s2p"
    path.write_text("")
    with pytest.raises(MeasurementError, match="no data"):
        sparam.read_touchstone(path)

    path.write_text("!2-port S-parameter file\n# Hz S RI R 50\n")
    with pytest.raises(MeasurementError, match="no data"):
        sparam.read_touchstone(path)


def test_cut_touchstone():
    with pytest.raises(MeasurementError, match="cut_line.s2p: not a readable Touchstone file"):
        sparam.read_touchstone(CASES / "cut_line.s2p")


def test_garbled_touchstone(tmp_path):
    path = tmp_path / "band.s2p"
    path.write_text("# Hz S XY R 50\n5.5e9 0.1 0 0.5 0 0.5 0 0.1 0\n")
    with pytest.raises(MeasurementError, match="not a readable Touchstone file"):
        sparam.read_touchstone(path)

    path.write_text("# Hz S RI R 50\n5.5e9 0.1 0 0.5 0 zero 0 0.1 0\n")
    with pytest.raises(MeasurementError, match="not a readable Touchstone file"):
        sparam.read_touchstone(path)

    path.write_text("# Hz S RI R 50\n5.5e9 0.1 0 0.5 0 0.5 0 0.1 nan\n")
    with pytest.raises(MeasurementError, match="not finite"):
        sparam.read_touchstone(path)

    path.write_text("# Hz S RI R 50\n5.5e9 0.1 0 0.5 0 0.5 0 0.1 0\n5.4e9 0.1 0 0.5 0 0.5 0 0.1 0\n")
    with pytest.raises(MeasurementError, match="do not rise"):
        sparam.read_touchstone(path)

    path.write_text("# Hz S RI R 50\n5.5e9 0.1 0 0.5 0 0.5 0 0.1 0\n5.5e9 0.1 0 0.5 0 0.5 0 0.1 0\n")
    with pytest.raises(MeasurementError, match="do not rise"):
        sparam.read_touchstone(path)

    path.write_text("# Hz S RI R 0\n5.5e9 0.1 0 0.5 0 0.5 0 0.1 0\n5.6e9 0.1 0 0.5 0 0.5 0 0.1 0\n")
    with pytest.raises(MeasurementError, match="not positive"):
        sparam.read_touchstone(path)


def test_magnitude_angle_in_gigahertz(tmp_path):
    path = tmp_path / "amplifier.s2p"
    path.write_text(
        "# GHz S MA R 50\n"
        " 5.5  0.1 0  4.0 90  0.02 180  0.3 -90\n"
        " 5.6  0.1 0  4.0 90  0.02 180  0.3 -90\n"
    )
    amplifier = sparam.read_touchstone(path)
    assert amplifier.f[0] == pytest.approx(5.5e9)
    assert amplifier.s[0, 1, 0] == pytest.approx(4.0j)
    assert amplifier.s[0, 0, 1] == pytest.approx(-0.02)
    assert amplifier.s[0, 1, 1] == pytest.approx(-0.3j)


def test_unilateral_two_port():
    frequency = [5.0e9, 5.5e9, 6.0e9]

    # no reverse transmission: K is infinite, negative when a port reflects more than it receives
    stable = network(frequency, 0.5, 4.0, 0.0, 0.5)
    assert sparam.worst_k(stable, 5.0e9, 6.0e9) == np.inf
    assert sparam.worst_delta(stable, 5.0e9, 6.0e9) == pytest.approx(0.25)

    unstable = network(frequency, 1.2, 4.0, 0.0, 0.5)
    assert sparam.worst_k(unstable, 5.0e9, 6.0e9) == -np.inf
    assert sparam.worst_delta(unstable, 5.0e9, 6.0e9) == pytest.approx(0.6)
