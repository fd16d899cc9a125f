import numpy as np
import pytest

from measure import MeasurementError
from measure.compression import dbm_from_amplitude, gain_compression_db, iip3_dbm, input_p1db
from measure.tone import tone_amplitude

TONE = 5.5e9
SECOND_TONE = 5.6e9
GAIN = 10.0
CUBIC = 2000.0


def cubic(x):
    return GAIN * x - CUBIC * x**3


def uneven_time(stop, points, seed):
    generator = np.random.default_rng(seed)
    return np.concatenate([[0.0], np.sort(generator.uniform(0, stop, points)), [stop]])


def test_amplitude_of_a_known_tone():
    time = uneven_time(4e-9, 6000, seed=1)
    value = 0.3 + 0.25 * np.cos(2 * np.pi * TONE * time + 0.7) + 0.1 * np.sin(2 * np.pi * 3 * TONE * time)

    assert tone_amplitude(time, value, TONE, 0.5e-9, 4e-9) == pytest.approx(0.25, rel=1e-4)
    assert tone_amplitude(time, value, 3 * TONE, 0.5e-9, 4e-9) == pytest.approx(0.1, rel=1e-4)
    assert tone_amplitude(time, value, 2 * TONE, 0.5e-9, 4e-9) < 1e-5


def test_window_checks():
    time = np.linspace(0, 2e-9, 2001)
    value = np.cos(2 * np.pi * TONE * time)

    with pytest.raises(MeasurementError, match="less than one period"):
        tone_amplitude(time, value, TONE, 1.0e-9, 1.1e-9)
    with pytest.raises(MeasurementError, match="outside the data"):
        tone_amplitude(time, value, TONE, 1.0e-9, 3.0e-9)
    with pytest.raises(MeasurementError, match="outside the data"):
        tone_amplitude(time, value, TONE, -1.0e-9, 1.0e-9)
    with pytest.raises(MeasurementError, match="backwards"):
        tone_amplitude(time[::-1], value, TONE, 0.5e-9, 1.5e-9)


def test_repeated_time_point():
    time = np.linspace(0, 2e-9, 2001)
    time = np.insert(time, 1000, time[1000])
    value = 0.2 * np.cos(2 * np.pi * TONE * time)
    assert tone_amplitude(time, value, TONE, 0.1e-9, 1.9e-9) == pytest.approx(0.2, rel=1e-6)


def test_gain_compression():
    assert gain_compression_db(0.01, 0.1, 0.1, 0.5) == pytest.approx(20 * np.log10(2), rel=1e-9)
    assert gain_compression_db(0.1, 0.5, 0.01, 0.1) == pytest.approx(-20 * np.log10(2), rel=1e-9)


def test_cubic_p1db_and_iip3():
    iip3_amplitude = np.sqrt(4 * GAIN / (3 * CUBIC))
    analytic_iip3 = dbm_from_amplitude(iip3_amplitude)
    analytic_p1db = analytic_iip3 + 10 * np.log10(1 - 10 ** (-1 / 20))

    # single tone sweep
    time = uneven_time(4e-9, 5000, seed=2)
    drive_dbm = np.arange(-45.0, -4.0, 0.25) + analytic_iip3
    output_dbm = []
    for power in drive_dbm:
        amplitude = iip3_amplitude * 10 ** ((power - analytic_iip3) / 20)
        response = cubic(amplitude * np.cos(2 * np.pi * TONE * time))
        output_dbm.append(dbm_from_amplitude(tone_amplitude(time, response, TONE, 0.5e-9, 4e-9)))
    p1db = input_p1db(drive_dbm, output_dbm)

    # two tones, third-order product at 2 f1 - f2
    time = uneven_time(12e-9, 15000, seed=3)
    tone_dbm = np.array([-35.0, -30.0]) + analytic_iip3
    fundamental_dbm = []
    third_dbm = []
    for power in tone_dbm:
        amplitude = iip3_amplitude * 10 ** ((power - analytic_iip3) / 20)
        drive = amplitude * (np.cos(2 * np.pi * TONE * time) + np.cos(2 * np.pi * SECOND_TONE * time))
        response = cubic(drive)
        fundamental_dbm.append(dbm_from_amplitude(tone_amplitude(time, response, TONE, 1e-9, 11e-9)))
        third_dbm.append(dbm_from_amplitude(tone_amplitude(time, response, 2 * TONE - SECOND_TONE, 1e-9, 11e-9)))
    iip3 = iip3_dbm(tone_dbm, fundamental_dbm, third_dbm)

    assert iip3 == pytest.approx(analytic_iip3, abs=0.05)
    assert p1db == pytest.approx(analytic_p1db, abs=0.05)
    assert p1db - iip3 == pytest.approx(-9.6, abs=0.1)


def test_sweep_short_of_1_db():
    drive_dbm = np.arange(-40.0, -20.0, 1.0)
    with pytest.raises(MeasurementError, match="never reaches 1 dB"):
        input_p1db(drive_dbm, drive_dbm + 15 - 0.02 * (drive_dbm + 40))


def test_p1db_interpolates_between_points():
    drive_dbm = np.array([-30.0, -25.0, -20.0, -15.0])
    output_dbm = drive_dbm + np.array([15.0, 14.8, 14.5, 13.5])
    assert input_p1db(drive_dbm, output_dbm) == pytest.approx(-17.5)
    assert input_p1db(drive_dbm, drive_dbm + np.array([15.0, 14.0, 13.0, 12.0])) == pytest.approx(-25.0)
