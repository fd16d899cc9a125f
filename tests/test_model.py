import json
import math

import numpy as np
import pytest

from measure import MeasurementError
from measure import model

BAND = np.linspace(4.9e9, 6.1e9, 25)
TONE = 5.5e9

HIGH_GAIN = {"c_sh": 60e-15, "r_in": 38.0, "l_in": 2.2e-9, "c_in": 0.45e-12, "gm": 0.09, "c3": 0.0,
             "r_t": 420.0, "l_t": 1.1e-9, "c_t": 0.55e-12, "c_tap": 0.28e-12, "vn": 0.0, "in": 0.0}
LOW_GAIN = {"c_sh": 120e-15, "r_in": 90.0, "l_in": 0.8e-9, "c_in": 1.2e-12, "gm": 0.012, "c3": 0.0,
            "r_t": 60.0, "l_t": 2.5e-9, "c_t": 0.2e-12, "c_tap": 1.5e-12, "vn": 0.0, "in": 0.0}


def resonant_capacitance(inductance, frequency):
    return 1 / ((2 * np.pi * frequency) ** 2 * inductance)


# low Q on both sides, so the tones and their products see the same transfer
FLAT = {"c_sh": 10e-15, "r_in": 50.0, "l_in": 0.5e-9, "c_in": resonant_capacitance(0.5e-9, TONE), "gm": 0.2,
        "c3": 20.0, "r_t": 100.0, "l_t": 0.3e-9, "c_t": resonant_capacitance(0.3e-9, TONE) - 1.0e-12,
        "c_tap": 4.0e-12, "vn": 0.0, "in": 0.0}


def closed_form_iip3_dbm(params):
    control = abs(model.control_transfer(params, [TONE])[0])
    source = math.sqrt(4 / (3 * params["c3"])) / control
    return 10 * math.log10(source**2 / (8 * 50) / 1e-3)


def two_tone_result(params, c3, f1, f2, amplitude):
    control = np.abs(model.control_transfer(params, [f1, f2])) * amplitude
    output = np.abs(model.output_transfer(params, [f1, f2, 2 * f1 - f2, 2 * f2 - f1]))
    small = params["gm"] * control * output[:2]
    third = 0.75 * params["gm"] * abs(c3) * np.array([control[0] ** 2 * control[1], control[1] ** 2 * control[0]])
    gain_ratio = 1 - c3 * 0.75 * (control[0] ** 2 + 2 * control[1] ** 2)
    return small * gain_ratio, third * output[2:], gain_ratio


@pytest.mark.parametrize("known", [HIGH_GAIN, LOW_GAIN], ids=["high_gain", "low_gain"])
def test_linear_fit_recovers_parameters(known):
    fitted, s21_error_db = model.fit_linear(BAND, model.response(known, BAND))
    for name in model.LINEAR:
        assert fitted[name] == pytest.approx(known[name], rel=0.01), name
    assert s21_error_db < 1e-3
    assert fitted["c3"] == fitted["vn"] == fitted["in"] == 0


def test_linear_fit_response_is_unilateral():
    s = model.response(HIGH_GAIN, [TONE])
    assert s[0, 0, 1] == 0
    assert 20 * np.log10(abs(s[0, 1, 0])) > 10


def test_linear_fit_fails_on_a_shape_it_cannot_follow():
    s = model.response(HIGH_GAIN, BAND)
    s[:, 1, 0] *= 10 ** (1.5 * np.sin(2 * np.pi * (BAND - BAND[0]) / 0.4e9) / 20)
    with pytest.raises(MeasurementError, match="misses"):
        model.fit_linear(BAND, s)


def test_linear_fit_garbled_input():
    s = model.response(HIGH_GAIN, BAND)
    broken = s.copy()
    broken[3, 0, 0] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        model.fit_linear(BAND, broken)
    with pytest.raises(MeasurementError, match="shape"):
        model.fit_linear(BAND[:-1], s)
    with pytest.raises(MeasurementError, match="too few"):
        model.fit_linear(BAND[:3], s[:3])
    with pytest.raises(MeasurementError, match="rise"):
        model.fit_linear(BAND[::-1], s)


def test_noise_fit_recovers_vn_and_in():
    # a large c_sh, because only c_sh tells the two sources apart from a 50 ohm source
    known = dict(HIGH_GAIN, c_sh=0.4e-12, vn=0.9e-9, **{"in": 6e-12})
    vn, current = model.fit_noise(known, BAND, model.noise_figure(known, BAND))
    assert vn == pytest.approx(0.9e-9, rel=0.01)
    assert current == pytest.approx(6e-12, rel=0.01)


def test_noise_figure_closed_form():
    thermal = math.sqrt(4 * 1.380649e-23 * 290 * 50)
    voltage_only = dict(HIGH_GAIN, c_sh=0.0, vn=thermal)
    current_only = dict(HIGH_GAIN, c_sh=0.0, **{"in": thermal / 50})
    assert model.noise_figure(voltage_only, [TONE])[0] == pytest.approx(10 * math.log10(2), rel=1e-9)
    assert model.noise_figure(current_only, [TONE])[0] == pytest.approx(10 * math.log10(2), rel=1e-9)


def test_noise_fit_with_a_given_share():
    known = dict(HIGH_GAIN, vn=0.6e-9, **{"in": 10e-12})
    nf_db = model.noise_figure(known, BAND)
    with pytest.raises(MeasurementError, match="cannot be told apart"):
        model.fit_noise(known, BAND, nf_db)

    share = (10e-12 * 50) ** 2 / ((10e-12 * 50) ** 2 + 0.6e-9**2)
    vn, current = model.fit_noise(known, BAND, nf_db, current_share=share)
    assert vn == pytest.approx(0.6e-9, rel=1e-3)
    assert current == pytest.approx(10e-12, rel=1e-3)


def test_noise_fit_garbled_input():
    nf_db = model.noise_figure(dict(HIGH_GAIN, vn=1e-9), BAND)
    with pytest.raises(MeasurementError, match="above 0 dB"):
        model.fit_noise(HIGH_GAIN, BAND, np.where(BAND > 5.5e9, 0.0, nf_db))
    with pytest.raises(MeasurementError, match="noise figures against"):
        model.fit_noise(HIGH_GAIN, BAND, nf_db[:-1])
    with pytest.raises(MeasurementError, match="outside 0 to 1"):
        model.fit_noise(HIGH_GAIN, BAND, nf_db, current_share=1.5)
    with pytest.raises(MeasurementError, match="misses"):
        model.fit_noise(HIGH_GAIN, BAND, nf_db + np.linspace(0, 1, BAND.size), current_share=0.5)


@pytest.mark.parametrize("c3", [12.0, -7.0])
def test_cubic_fit_magnitude_and_sign(c3):
    f1, f2 = 5.47e9, 5.53e9
    fundamental, third, gain_ratio = two_tone_result(HIGH_GAIN, c3, f1, f2, 0.02)
    assert (gain_ratio < 1) == (c3 > 0)
    fitted = model.fit_cubic(HIGH_GAIN, f1, f2, 0.02, fundamental, third, gain_ratio)
    assert fitted == pytest.approx(c3, rel=1e-6)


def test_cubic_fit_garbled_input():
    f1, f2 = 5.47e9, 5.53e9
    fundamental, third, gain_ratio = two_tone_result(HIGH_GAIN, 12.0, f1, f2, 0.02)
    with pytest.raises(MeasurementError, match="sign of c3"):
        model.fit_cubic(HIGH_GAIN, f1, f2, 0.02, fundamental, third, 0.9995)
    assert model.fit_cubic(HIGH_GAIN, f1, f2, 0.02, fundamental, third, 0.9995, unresolved_sign=1) > 0
    assert model.fit_cubic(HIGH_GAIN, f1, f2, 0.02, fundamental, third, 0.9995, unresolved_sign=-1) < 0
    assert model.fit_cubic(HIGH_GAIN, f1, f2, 0.02, fundamental, third, gain_ratio, unresolved_sign=-1) > 0
    with pytest.raises(MeasurementError):
        model.fit_cubic(HIGH_GAIN, f1, f2, 0.02, fundamental, third, 0.9995, unresolved_sign=0)
    with pytest.raises(MeasurementError, match="finite and positive"):
        model.fit_cubic(HIGH_GAIN, f1, f2, 0.02, fundamental, [third[0], 0.0], gain_ratio)
    with pytest.raises(MeasurementError, match="finite and positive"):
        model.fit_cubic(HIGH_GAIN, f1, f2, np.nan, fundamental, third, gain_ratio)
    with pytest.raises(MeasurementError, match="must rise"):
        model.fit_cubic(HIGH_GAIN, f2, f1, 0.02, fundamental, third, gain_ratio)
    with pytest.raises(MeasurementError, match="two amplitudes"):
        model.fit_cubic(HIGH_GAIN, f1, f2, 0.02, fundamental[:1], third, gain_ratio)


def test_parameter_file(tmp_path):
    params = dict(HIGH_GAIN, c3=-3.5, vn=1e-9, **{"in": 2e-12})
    model.save_parameters(params, tmp_path / "high_gain.json")
    assert model.load_parameters(tmp_path / "high_gain.json") == params
    assert set(json.loads((tmp_path / "high_gain.json").read_text())) == set(model.PARAMETERS)


@pytest.mark.parametrize(
    "text, message",
    [
        ("{", "not JSON"),
        (json.dumps(dict(HIGH_GAIN, gm="0.09")), "not a number"),
        (json.dumps({name: value for name, value in HIGH_GAIN.items() if name != "c_tap"}), "lacks"),
        (json.dumps(dict(HIGH_GAIN, gain=1.0)), "unknown"),
        (json.dumps(dict(HIGH_GAIN, r_t=-400.0)), "not positive"),
        (json.dumps(dict(HIGH_GAIN, vn=-1e-9)), "negative"),
        ("[1, 2]", "mapping"),
    ],
)
def test_garbled_parameter_file(tmp_path, text, message):
    path = tmp_path / "params.json"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        model.load_parameters(path)


def test_missing_parameter_file(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        model.load_parameters(tmp_path / "absent.json")


def test_ngspice_sparameters_and_noise(tmp_path):
    params = dict(HIGH_GAIN, vn=0.8e-9, **{"in": 4e-12})
    frequency = BAND[::4]
    s = model.model_sparameters(params, frequency, tmp_path / "sparameters")
    expected = model.response(params, frequency)
    assert 20 * np.log10(np.abs(s[:, 1, 0]) / np.abs(expected[:, 1, 0])) == pytest.approx(0, abs=0.01)
    assert np.abs(s - expected).max() < 1e-4

    nf_db = model.model_noise_figure(params, frequency, tmp_path / "noise")
    assert nf_db == pytest.approx(model.noise_figure(params, frequency), abs=0.01)
    assert nf_db.min() > 1.5


def test_ngspice_compression_and_intercept(tmp_path):
    iip3 = closed_form_iip3_dbm(FLAT)
    p1db = iip3 + 10 * math.log10(1 - 10 ** (-1 / 20))

    compression = model.model_compression(FLAT, TONE, np.arange(-30.0, 6.0, 1.0), tmp_path / "compression")
    two_tone = model.model_two_tone(FLAT, TONE, [-35.0, -30.0, -25.0], tmp_path / "two_tone")

    assert compression.p1db_dbm == pytest.approx(p1db, abs=0.3)
    assert two_tone.iip3_dbm == pytest.approx(iip3, abs=0.3)
    assert compression.p1db_dbm - two_tone.iip3_dbm == pytest.approx(-9.6, abs=0.3)
    assert two_tone.tones_hz == pytest.approx((TONE - 25e6, TONE + 25e6))

    # small-signal gain of the sweep against the closed form
    gain_db = compression.output_dbm[0] - compression.input_dbm[0]
    s21 = model.response(FLAT, [TONE])[0, 1, 0]
    assert gain_db == pytest.approx(20 * math.log10(abs(s21)), abs=0.05)


def test_ngspice_expanding_stage_never_compresses(tmp_path):
    with pytest.raises(MeasurementError, match="never reaches 1 dB"):
        model.model_compression(dict(FLAT, c3=-20.0), TONE, np.arange(-30.0, 0.0, 3.0), tmp_path)


def test_ngspice_failures(tmp_path):
    with pytest.raises(MeasurementError, match="ngspice failed"):
        model.run_deck("unknown model", ["n1 rfin rfout absent_model", "r1 rfin 0 50"], ["op"], tmp_path / "bad",
                       ["out.txt"])
    with pytest.raises(MeasurementError, match="wrote no out.txt"):
        model.run_deck("no output", [model.model_card(HIGH_GAIN), "n1 rfin rfout lna_range", "r1 rfin 0 50",
                                     "r2 rfout 0 50"], ["op"], tmp_path / "quiet", ["out.txt"])
    with pytest.raises(MeasurementError, match="drive levels must be finite and rise"):
        model.model_compression(FLAT, TONE, [-10.0, -20.0], tmp_path / "falling")
