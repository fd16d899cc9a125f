from pathlib import Path

import numpy as np
import pytest

from measure import MeasurementError
from measure import noise

CASES = Path(__file__).resolve().parent / "cases"

FMIN = 1.35
RN = 18.0
YOPT = complex(0.012, -0.008)


def synthetic_noise_factor(admittance):
    return FMIN + RN / admittance.real * np.abs(admittance - YOPT) ** 2


def test_source_alone_is_0_db():
    thermal = np.sqrt(4 * 1.380649e-23 * 290 * 50)
    assert noise.noise_factor(thermal, 50) == pytest.approx(1.0, rel=1e-9)
    assert noise.noise_factor(np.sqrt(2) * thermal, 50) == pytest.approx(2.0, rel=1e-9)
    assert noise.noise_figure_db(thermal, 25) == pytest.approx(10 * np.log10(2), rel=1e-9)


def test_worst_and_centre_of_band():
    frequency = np.array([5.0e9, 5.15e9, 5.45e9, 5.56e9, 5.85e9, 6.0e9])
    thermal = np.sqrt(4 * 1.380649e-23 * 290 * 50)
    density = thermal * np.sqrt([8.0, 2.0, 1.5, 1.25, 1.6, 8.0])

    assert noise.worst_noise_figure_db(frequency, density, 50, 5.15e9, 5.85e9) == pytest.approx(10 * np.log10(2))
    assert noise.worst_noise_figure_db(frequency, density[::-1], 50, 5.15e9, 5.85e9) == pytest.approx(10 * np.log10(2))
    assert noise.noise_figure_near_db(frequency, density, 50, 5.5e9) == pytest.approx(10 * np.log10(1.5))

    with pytest.raises(MeasurementError, match="do not cover"):
        noise.worst_noise_figure_db(frequency[2:], density[2:], 50, 5.15e9, 5.85e9)
    with pytest.raises(MeasurementError, match="outside"):
        noise.noise_figure_near_db(frequency[:2], density[:2], 50, 5.5e9)


def test_noise_parameter_fit():
    reflection = np.array([0, 0.3, 0.3j, -0.3, -0.3j, 0.5 + 0.2j, -0.2 - 0.5j])
    admittance = (1 - reflection) / (1 + reflection) / 50
    fitted = noise.fit_noise_parameters(admittance, synthetic_noise_factor(admittance))

    assert fitted.fmin == pytest.approx(FMIN, rel=1e-6)
    assert fitted.rn == pytest.approx(RN, rel=1e-6)
    assert fitted.yopt.real == pytest.approx(YOPT.real, rel=1e-6)
    assert fitted.yopt.imag == pytest.approx(YOPT.imag, rel=1e-6)
    assert fitted.zopt == pytest.approx(1 / YOPT, rel=1e-6)
    assert fitted.ropt == pytest.approx((1 / YOPT).real, rel=1e-6)
    assert fitted.noise_factor(admittance) == pytest.approx(synthetic_noise_factor(admittance), rel=1e-6)


def test_noise_parameter_fit_underdetermined():
    admittance = np.array([0.02, 0.01 + 0.01j, 0.03 - 0.005j])
    with pytest.raises(MeasurementError, match="cannot fix"):
        noise.fit_noise_parameters(admittance, synthetic_noise_factor(admittance))

    # sources on a ring of constant |reflection|
    reflection = 0.4 * np.exp(1j * np.array([0.0, 1.0, 2.5, 4.0, 5.5]))
    admittance = (1 - reflection) / (1 + reflection) / 50
    with pytest.raises(MeasurementError, match="underdetermined"):
        noise.fit_noise_parameters(admittance, synthetic_noise_factor(admittance))


def test_missing_noise_file(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        noise.read_noise(tmp_path / "noise.txt")


def test_empty_noise_file(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("\n")
    with pytest.raises(MeasurementError, match="no data"):
        noise.read_noise(path)


def test_noise_file_with_text():
    with pytest.raises(MeasurementError, match="noise_with_text.txt:5: .* not a pair of numbers"):
        noise.read_noise(CASES / "noise_with_text.txt")


def test_garbled_noise_file(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" 5.15e9 1.9e-9 5.15e9 2.0e-9\n")
    with pytest.raises(MeasurementError, match="found 4 fields"):
        noise.read_noise(path)

    path.write_text(" 5.15e9 1.9e-9\n 5.85e9 0\n")
    with pytest.raises(MeasurementError, match="zero or negative"):
        noise.read_noise(path)


def test_contributions_by_device():
    shares = noise.read_noise_contributions(CASES / "noise_contributions.txt", 50)
    assert set(shares) == {"q.xdut.xq1.qnpn", "n.xdut.xrb.nr1"}
    assert shares["q.xdut.xq1.qnpn"] == pytest.approx(0.3, rel=1e-6)
    assert shares["n.xdut.xrb.nr1"] == pytest.approx(0.1, rel=1e-6)

    # the same densities against twice the source resistance give half the shares
    assert noise.read_noise_contributions(CASES / "noise_contributions.txt", 100)["n.xdut.xrb.nr1"] == pytest.approx(0.05, rel=1e-6)


def test_contributions_that_miss_a_device_or_a_number_fail(tmp_path):
    lines = (CASES / "noise_contributions.txt").read_text().splitlines()
    short = tmp_path / "short.txt"
    short.write_text("\n".join(line for line in lines if "xrb" not in line) + "\n")
    with pytest.raises(MeasurementError, match="add up"):
        noise.read_noise_contributions(short, 50)

    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines[:3] + ["onoise_n.xdut.xrb.nr1 = 4.1e-"] + lines[3:]) + "\n")
    with pytest.raises(MeasurementError, match="not a number"):
        noise.read_noise_contributions(garbled, 50)

    with pytest.raises(MeasurementError, match="no such file"):
        noise.read_noise_contributions(tmp_path / "absent.txt", 50)
