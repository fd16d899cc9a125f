import json
import math
import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from measure import MeasurementError
from measure.compression import dbm_from_amplitude, iip3_dbm, input_p1db
from measure.noise import BOLTZMANN, REFERENCE_KELVIN, noise_figure_db, read_noise
from measure.sparam import read_touchstone
from measure.tone import tone_amplitude
from measure.worst import worst

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "model" / "lna.va"
COMPILED = ROOT / "build" / "model" / "lna.osdi"
MODULE = "lna_model"
PORT_OHMS = 50.0

PARAMETERS = ("c_sh", "r_in", "l_in", "c_in", "gm", "c3", "r_t", "l_t", "c_t", "c_tap", "vn", "in")
LINEAR = ("c_sh", "r_in", "l_in", "c_in", "gm", "r_t", "l_t", "c_t", "c_tap")

# fit bounds, SI units
LOWER = {"c_sh": 1e-17, "r_in": 0.1, "l_in": 1e-12, "c_in": 1e-15, "gm": 1e-6,
         "r_t": 0.1, "l_t": 1e-12, "c_t": 1e-15, "c_tap": 1e-15}
UPPER = {"c_sh": 1e-11, "r_in": 1e4, "l_in": 1e-7, "c_in": 1e-10, "gm": 10.0,
         "r_t": 1e5, "l_t": 1e-7, "c_t": 1e-10, "c_tap": 1e-10}

# the lumped networks cannot follow the whole lna over 4.9 to 6.1 GHz exactly, so |S21| weighs three times a
# reflection error (1% of |S21| against 0.03 of S11) and the fit fails only beyond these band-wide errors
S21_WEIGHT = 3.0
S21_TOLERANCE_DB = 1.0
REFLECTION_TOLERANCE = 0.3
NOISE_TOLERANCE_DB = 0.25

# below this the two noise sources are not told apart by a 50 ohm source over the band
NOISE_SEPARATION = 1e-3

# a gain ratio within this of 0 dB leaves the sign of c3 undetermined
SIGN_THRESHOLD_DB = 0.01

SAMPLES_PER_PERIOD = 64
SETTLING_TIME_CONSTANTS = 12
COMPRESSION_PERIODS = 40
TONE_SPACING = 50e6
SLOPE_TOLERANCE = 0.1


def check_parameters(params):
    """Checked copy of a parameter set: every name of PARAMETERS once, as a finite float in SI units.

    c3 may take either sign. vn, in and c_sh may be zero, every other parameter must be positive.
    """
    if not isinstance(params, dict):
        raise MeasurementError(f"a parameter set is a mapping of names to numbers, not {type(params).__name__}")
    missing = [name for name in PARAMETERS if name not in params]
    unknown = sorted(set(params) - set(PARAMETERS))
    if missing or unknown:
        raise MeasurementError(f"parameter set lacks {missing} and has unknown {unknown}")

    values = {}
    for name in PARAMETERS:
        value = params[name]
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
            raise MeasurementError(f"parameter {name} = {value!r} is not a number")
        value = float(value)
        if not math.isfinite(value):
            raise MeasurementError(f"parameter {name} = {value} is not finite")
        if name in ("c_sh", "vn", "in"):
            if value < 0:
                raise MeasurementError(f"parameter {name} = {value:g} is negative")
        elif name != "c3" and not value > 0:
            raise MeasurementError(f"parameter {name} = {value:g} is not positive")
        values[name] = value
    return values


def save_parameters(params, path):
    """Write a parameter set as a JSON object keyed by parameter name."""
    values = check_parameters(params)
    Path(path).write_text(json.dumps(values, indent=2) + "\n")


def load_parameters(path):
    """Read and check a parameter set written by save_parameters."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    try:
        params = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: not JSON ({error})") from None
    try:
        return check_parameters(params)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None


def checked_frequency(frequency):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or frequency.size == 0:
        raise MeasurementError("frequencies must be a non-empty list")
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise MeasurementError("frequencies must be finite and positive")
    return frequency


def networks(values, frequency):
    omega = 2 * np.pi * frequency
    series = values["r_in"] + 1j * omega * values["l_in"] + 1 / (1j * omega * values["c_in"])
    input_impedance = 1 / (1j * omega * values["c_sh"] + 1 / series)
    tank = 1 / (1 / values["r_t"] + 1 / (1j * omega * values["l_t"]) + 1j * omega * values["c_t"])
    tap = 1 / (1j * omega * values["c_tap"])
    return omega, series, input_impedance, tank, tap


def control_transfer(params, frequency):
    """v_c per volt of open-circuit amplitude of a 50 ohm source, complex, at each frequency."""
    values = check_parameters(params)
    frequency = checked_frequency(frequency)
    omega, series, input_impedance, _, _ = networks(values, frequency)
    return input_impedance / (input_impedance + PORT_OHMS) / (1j * omega * values["c_in"] * series)


def output_transfer(params, frequency):
    """Volts across a 50 ohm load per ampere driven into the tank node, complex, at each frequency."""
    values = check_parameters(params)
    frequency = checked_frequency(frequency)
    _, _, _, tank, tap = networks(values, frequency)
    return PORT_OHMS * tank / (tank + tap + PORT_OHMS)


def response(params, frequency):
    """Small-signal S-matrix at 50 ohm, shape (frequencies, 2, 2), from the model's equations."""
    values = check_parameters(params)
    frequency = checked_frequency(frequency)
    _, _, input_impedance, tank, tap = networks(values, frequency)
    output_impedance = tank + tap

    s = np.zeros((frequency.size, 2, 2), dtype=complex)
    s[:, 0, 0] = (input_impedance - PORT_OHMS) / (input_impedance + PORT_OHMS)
    s[:, 1, 1] = (output_impedance - PORT_OHMS) / (output_impedance + PORT_OHMS)
    s[:, 1, 0] = 2 * values["gm"] * control_transfer(values, frequency) * output_transfer(values, frequency)
    return s


def checked_sparameters(frequency, s):
    frequency = checked_frequency(frequency)
    s = np.asarray(s)
    if s.shape != (frequency.size, 2, 2):
        raise MeasurementError(f"S-matrix of shape {s.shape} against {frequency.size} frequencies")
    s = s.astype(complex)
    if not np.all(np.isfinite(s)):
        raise MeasurementError("an S-parameter is not finite")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequencies do not rise")
    if np.any(s[:, 1, 0] == 0):
        raise MeasurementError("S21 is zero at a frequency")
    return frequency, s


def resonance_fit(omega, immittance):
    """Fit an impedance or admittance as A + j(w B - C / w), which is linear in A, B and C.

    Gives (misfit, A, B, C) with the misfit relative to the immittance, or None unless A, B and C are all positive.
    """
    if not np.all(np.isfinite(immittance)):
        return None
    real = float(np.mean(immittance.real))
    matrix = np.column_stack([omega**2, -np.ones_like(omega)])
    (slope, inverse), *_ = np.linalg.lstsq(matrix, omega * immittance.imag, rcond=None)
    if not (real > 0 and slope > 0 and inverse > 0):
        return None
    trial = real + 1j * (omega * slope - inverse / omega)
    return float(np.sum(np.abs(trial - immittance) ** 2 / np.abs(immittance) ** 2)), real, slope, inverse


def reflection_start(omega, reflection, shunt_range):
    """Series R, L, C behind an unknown shunt C, from a scan of the shunt C over shunt_range.

    Each trial removes the shunt C from the port admittance and fits the rest as R + j(w L - 1 / (w C)).
    The trial with the least relative misfit wins.
    """
    impedance = PORT_OHMS * (1 + reflection) / (1 - reflection)
    best = None
    for shunt in shunt_range:
        with np.errstate(divide="ignore", invalid="ignore"):
            fit = resonance_fit(omega, 1 / (1 / impedance - 1j * omega * shunt))
        if fit is not None and (best is None or fit[0] < best[0]):
            misfit, resistance, inductance, elastance = fit
            best = (misfit, shunt, resistance, inductance, 1 / elastance)
    return best


def tank_start(omega, reflection, tap_range):
    """Parallel R, L, C behind an unknown series C, from a scan of the series C over tap_range.

    Each trial removes the series C from the port impedance and fits the rest as G + j(w C - 1 / (w L)).
    """
    impedance = PORT_OHMS * (1 + reflection) / (1 - reflection)
    best = None
    for tap in tap_range:
        with np.errstate(divide="ignore", invalid="ignore"):
            fit = resonance_fit(omega, 1 / (impedance - 1 / (1j * omega * tap)))
        if fit is not None and (best is None or fit[0] < best[0]):
            misfit, conductance, capacitance, reluctance = fit
            best = (misfit, tap, 1 / conductance, 1 / reluctance, capacitance)
    return best


def physical_start(frequency):
    # series resonance of the input and tank resonance at the band centre
    centre = 2 * np.pi * math.sqrt(frequency[0] * frequency[-1])
    r_t = 400.0
    c_t = 5 / (centre * r_t)
    return {"c_sh": 50e-15, "r_in": PORT_OHMS, "l_in": PORT_OHMS / centre, "c_in": 1 / (centre * PORT_OHMS),
            "r_t": r_t, "l_t": 1 / (centre**2 * c_t), "c_t": c_t, "c_tap": 1 / (centre * math.sqrt(r_t * PORT_OHMS))}


def scanned_start(frequency, s):
    omega = 2 * np.pi * frequency
    scan = np.logspace(-16, -11, 101)
    start = physical_start(frequency)

    found = reflection_start(omega, s[:, 0, 0], scan)
    if found is not None:
        _, c_sh, r_in, l_in, c_in = found
        start.update(c_sh=c_sh, r_in=r_in, l_in=l_in, c_in=c_in)

    found = tank_start(omega, s[:, 1, 1], scan)
    if found is not None:
        _, c_tap, r_t, l_t, c_t = found
        start.update(r_t=r_t, l_t=l_t, c_t=c_t, c_tap=c_tap)
    return start


def with_gain(start, frequency, s):
    # gm scales |S21| alone
    start = dict(start, gm=1.0, c3=0.0, vn=0.0, **{"in": 0.0})
    for name in LINEAR:
        start[name] = min(max(start[name], LOWER[name] * 1.01), UPPER[name] / 1.01)
    unit = np.abs(response(start, frequency)[:, 1, 0])
    gm = float(np.exp(np.mean(np.log(np.abs(s[:, 1, 0]) / unit))))
    start["gm"] = min(max(gm, LOWER["gm"] * 1.01), UPPER["gm"] / 1.01)
    return start


def fit_errors(params, frequency, s):
    model = response(params, frequency)
    reflection = max(np.max(np.abs(model[:, 0, 0] - s[:, 0, 0])), np.max(np.abs(model[:, 1, 1] - s[:, 1, 1])))
    s21 = np.max(np.abs(20 * np.log10(np.abs(model[:, 1, 0]) / np.abs(s[:, 1, 0]))))
    return float(reflection), float(s21)


def fit_linear(frequency, s):
    """Linear parameters fitted to S-parameters at 50 ohm: (params, worst |S21| error in dB).

    frequency in Hz rises through the band (about 4.9 to 6.1 GHz, 20 to 30 points) and s has the shape
    (frequencies, 2, 2). The fit is least squares on complex S11, complex S22 and log |S21|, over the
    logarithms of the parameters within LOWER and UPPER. c3, vn and in come back as zero. The fit fails when
    it does not converge, when a complex S11 or S22 error exceeds REFLECTION_TOLERANCE, or when a |S21| error
    exceeds S21_TOLERANCE_DB.
    """
    frequency, s = checked_sparameters(frequency, s)
    if frequency.size < 5:
        raise MeasurementError(f"{frequency.size} frequencies are too few for nine parameters, five or more are needed")

    fixed = {"c3": 0.0, "vn": 0.0, "in": 0.0}
    lower = np.log([LOWER[name] for name in LINEAR])
    upper = np.log([UPPER[name] for name in LINEAR])

    def unpack(logarithms):
        return dict(zip(LINEAR, (float(value) for value in np.exp(logarithms))), **fixed)

    def residual(logarithms):
        model = response(unpack(logarithms), frequency)
        reflections = np.concatenate([model[:, 0, 0] - s[:, 0, 0], model[:, 1, 1] - s[:, 1, 1]])
        gain = np.log(np.abs(model[:, 1, 0])) - np.log(np.abs(s[:, 1, 0]))
        return np.concatenate([reflections.real, reflections.imag, S21_WEIGHT * gain])

    # from the scanned networks and from resonances at the band centre, keeping the better
    result = None
    for start in (scanned_start(frequency, s), physical_start(frequency)):
        initial = np.log([with_gain(start, frequency, s)[name] for name in LINEAR])
        trial = least_squares(residual, initial, bounds=(lower, upper), x_scale=1.0, xtol=1e-14, ftol=1e-14,
                              gtol=1e-14, max_nfev=4000)
        if trial.status > 0 and (result is None or trial.cost < result.cost):
            result = trial
    if result is None:
        raise MeasurementError(f"the linear fit did not converge: {trial.message}")

    params = unpack(result.x)
    reflection_error, s21_error = fit_errors(params, frequency, s)
    if reflection_error > REFLECTION_TOLERANCE:
        raise MeasurementError(
            f"the linear fit misses S11 or S22 by {reflection_error:.3g}, more than {REFLECTION_TOLERANCE}"
        )
    if s21_error > S21_TOLERANCE_DB:
        raise MeasurementError(f"the linear fit misses |S21| by {s21_error:.3g} dB, more than {S21_TOLERANCE_DB} dB")
    return params, s21_error


def noise_shape(values, frequency):
    # excess noise factor per unit vn^2 and per unit in^2, from a 50 ohm source at 290 K
    omega = 2 * np.pi * frequency
    thermal = 4 * BOLTZMANN * REFERENCE_KELVIN * PORT_OHMS
    voltage = np.abs(1 + 1j * omega * values["c_sh"] * PORT_OHMS) ** 2 / thermal
    current = np.full_like(frequency, PORT_OHMS**2 / thermal)
    return voltage, current


def noise_figure(params, frequency):
    """Noise figure in dB from a 50 ohm source at 290 K.

    The in source at rfin and the vn source in the input branch both reach v_c through the same loop, so
    F = 1 + (vn^2 |1 + j w c_sh R|^2 + in^2 R^2) / (4 k T R), with R = 50 ohm and T = 290 K.
    """
    values = check_parameters(params)
    frequency = checked_frequency(frequency)
    voltage, current = noise_shape(values, frequency)
    return 10 * np.log10(1 + voltage * values["vn"] ** 2 + current * values["in"] ** 2)


def fit_noise(params, frequency, nf_db, current_share=None):
    """Noise densities (vn in V/sqrt(Hz), in in A/sqrt(Hz)) fitted to noise figures in dB at frequency.

    The two sources differ only through c_sh (see noise_figure), so a 50 ohm source over a narrow band tells
    them apart only when c_sh is large. Without current_share both are fitted, and the fit fails when the
    data cannot separate them (NOISE_SEPARATION). With current_share (0 to 1), in carries that share of the
    excess noise factor at zero c_sh and vn the rest, and only the total is fitted. The fit fails when a
    noise figure misses by more than NOISE_TOLERANCE_DB.
    """
    values = check_parameters(params)
    frequency = checked_frequency(frequency)
    nf_db = np.asarray(nf_db, dtype=float)
    if nf_db.shape != frequency.shape:
        raise MeasurementError(f"{nf_db.size} noise figures against {frequency.size} frequencies")
    if not np.all(np.isfinite(nf_db)) or np.any(nf_db <= 0):
        raise MeasurementError("noise figures must be finite and above 0 dB")
    excess = 10 ** (nf_db / 10) - 1
    voltage, current = noise_shape(values, frequency)

    if current_share is None:
        if frequency.size < 2:
            raise MeasurementError("one frequency cannot fix two noise sources")

        # each row relative to its own excess noise, columns to unit length
        matrix = np.column_stack([voltage, current]) / excess[:, None]
        scale = np.linalg.norm(matrix, axis=0)
        singular = np.linalg.svd(matrix / scale, compute_uv=False)
        if singular[-1] < NOISE_SEPARATION * singular[0]:
            raise MeasurementError(
                f"vn and in cannot be told apart at c_sh = {values['c_sh']:.3g} F over these frequencies "
                f"(singular value ratio {singular[-1] / singular[0]:.2g}), give current_share"
            )
        squares, *_ = np.linalg.lstsq(matrix / scale, np.ones_like(excess), rcond=None)
        squares = squares / scale
        if np.any(squares < 0):
            raise MeasurementError(f"the noise fit asks for a negative power density {squares}")
        vn, current_noise = np.sqrt(squares)
    else:
        if not 0 <= current_share <= 1:
            raise MeasurementError(f"current share {current_share} lies outside 0 to 1")
        # excess noise factor of the total with c_sh at zero, so vn^2 = (1 - share) * total * 4 k T R
        thermal = 4 * BOLTZMANN * REFERENCE_KELVIN * PORT_OHMS
        shape = (1 - current_share) * voltage * thermal + current_share
        ratio = shape / excess
        total = float(np.sum(ratio) / np.sum(ratio**2))
        vn = math.sqrt((1 - current_share) * total * thermal)
        current_noise = math.sqrt(current_share * total * thermal) / PORT_OHMS

    fitted = dict(values, vn=float(vn), **{"in": float(current_noise)})
    error = float(np.max(np.abs(noise_figure(fitted, frequency) - nf_db)))
    if error > NOISE_TOLERANCE_DB:
        raise MeasurementError(f"the noise fit misses a noise figure by {error:.3g} dB, more than {NOISE_TOLERANCE_DB} dB")
    return float(vn), float(current_noise)


def fit_cubic(params, f1, f2, source_amplitude, fundamental, third, gain_ratio, unresolved_sign=None):
    """Signed c3 in 1/V^2 from a two-tone transistor run, positive when the stage compresses.

    Two equal tones of open-circuit amplitude source_amplitude (V) behind 50 ohm at f1 < f2 (Hz) gave output
    amplitudes fundamental at (f1, f2) and third at (2 f1 - f2, 2 f2 - f1), in volts across the 50 ohm load.
    gain_ratio is the fundamental gain of that run over the small-signal gain at the same frequencies.

    Each product is taken against its neighbouring tone at small signal (fundamental / gain_ratio), so the
    model gives the run's own carrier-to-product ratio whatever its gain error. With the model's v_c
    amplitudes v1 and v2 and its output transfer Z(f), the product at 2 f1 - f2 over the tone at f1 is
    (3/4) c3 v1 v2 |Z(2 f1 - f2)| / |Z(f1)|. The magnitude is the geometric mean of both sides, and the sign
    is that of 1 - gain_ratio where it lies SIGN_THRESHOLD_DB or more from 0 dB. Nearer to 0 dB the sign is
    unresolved_sign (+1 or -1) when given, and the fit fails when it is not.
    """
    values = check_parameters(params)
    numbers = np.array([f1, f2, source_amplitude, gain_ratio], dtype=float)
    fundamental = np.asarray(fundamental, dtype=float)
    third = np.asarray(third, dtype=float)
    if fundamental.shape != (2,) or third.shape != (2,):
        raise MeasurementError("fundamental and third each hold the two amplitudes of one run")
    everything = np.concatenate([numbers, fundamental, third])
    if not np.all(np.isfinite(everything)) or np.any(everything <= 0):
        raise MeasurementError("frequencies, amplitudes and the gain ratio must be finite and positive")
    if not f1 < f2 or not 2 * f1 - f2 > 0:
        raise MeasurementError(f"tones at {f1:g} and {f2:g} Hz must rise and keep 2 f1 - f2 above zero")
    shift_db = 20 * math.log10(gain_ratio)
    if unresolved_sign not in (None, 1, -1):
        raise MeasurementError(f"unresolved_sign {unresolved_sign!r} is neither +1 nor -1")
    sign = -shift_db
    if abs(shift_db) < SIGN_THRESHOLD_DB and unresolved_sign is not None:
        sign = unresolved_sign
    elif abs(shift_db) < SIGN_THRESHOLD_DB:
        raise MeasurementError(
            f"the gain moved {shift_db:.3g} dB in the two-tone run, within {SIGN_THRESHOLD_DB} dB of none, "
            "so the sign of c3 is not known"
        )

    tones = np.array([f1, f2])
    products = np.array([2 * f1 - f2, 2 * f2 - f1])
    control = np.abs(control_transfer(values, tones)) * source_amplitude
    output = np.abs(output_transfer(values, np.concatenate([tones, products])))
    small = fundamental / gain_ratio
    sides = third / small * (4 / 3) / (control[0] * control[1]) * output[:2] / output[2:]
    return float(math.copysign(math.sqrt(sides[0] * sides[1]), sign))


def compiled_model():
    """Path of the compiled model, built with openvaf when it is missing or older than model/lna.va."""
    if not SOURCE.is_file():
        raise MeasurementError(f"{SOURCE}: no such file")
    if COMPILED.is_file() and COMPILED.stat().st_mtime >= SOURCE.stat().st_mtime:
        return COMPILED
    executable = shutil.which("openvaf")
    if executable is None:
        raise MeasurementError("openvaf is not on the PATH")

    # parallel runs may build at once, so each writes its own file and renames it into place
    COMPILED.parent.mkdir(parents=True, exist_ok=True)
    partial = COMPILED.with_name(f"{COMPILED.stem}.{os.getpid()}.osdi")
    result = subprocess.run([executable, str(SOURCE), "-o", str(partial)], capture_output=True, text=True)
    if result.returncode != 0 or not partial.is_file():
        raise MeasurementError(f"openvaf failed on {SOURCE}:\n{result.stdout}{result.stderr}")
    os.replace(partial, COMPILED)
    return COMPILED


def model_card(params, name="lna_range"):
    values = check_parameters(params)
    fields = " ".join(f"{key}={values[key]:.12g}" for key in PARAMETERS)
    return f".model {name} {MODULE} {fields}"


def run_deck(title, body, control, folder, outputs):
    """Write deck.cir in folder, run ngspice on one thread, and fail on an error or a missing output."""
    executable = shutil.which("ngspice")
    if executable is None:
        raise MeasurementError("ngspice is not on the PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in outputs:
        (folder / name).unlink(missing_ok=True)

    deck = [title, *body, ".control", f"pre_osdi {compiled_model()}", "set num_threads=1", *control, ".endc", ".end"]
    (folder / "deck.cir").write_text("\n".join(deck) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run([executable, "-b", "deck.cir"], cwd=folder, env=environment, capture_output=True,
                            text=True)
    (folder / "deck.log").write_text(result.stdout + result.stderr)

    text = result.stdout + result.stderr
    errors = [line for line in text.splitlines() if "error" in line.lower() or "aborted" in line.lower()]
    if result.returncode != 0 or errors:
        raise MeasurementError(f"ngspice failed in {folder} (exit {result.returncode}): " + " | ".join(errors[:5]))
    missing = [name for name in outputs if not (folder / name).is_file()]
    if missing:
        raise MeasurementError(f"ngspice wrote no {', '.join(missing)} in {folder}")
    return [folder / name for name in outputs]


def model_sparameters(params, frequencies, folder):
    """S-matrix of the compiled model between 50 ohm ports, from ngspice's sp analysis at each frequency."""
    frequency = checked_frequency(frequencies)
    body = [
        model_card(params),
        "vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50",
        "vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50",
        "n1 rfin rfout lna_range",
        ".csparam Rbase=50",
    ]
    control = []
    outputs = []
    for index, value in enumerate(frequency):
        outputs.append(f"point{index}.s2p")
        control += [f"sp lin 1 {value:.12g} {value:.12g}", f"wrs2p {outputs[-1]}", "destroy all"]
    paths = run_deck("lna model s-parameters", body, control, folder, outputs)

    s = np.empty((frequency.size, 2, 2), dtype=complex)
    for index, path in enumerate(paths):
        network = read_touchstone(path)
        if len(network.f) != 1 or abs(network.f[0] - frequency[index]) > 1e-6 * frequency[index]:
            raise MeasurementError(f"{path}: expected one point at {frequency[index]:g} Hz")
        s[index] = network.s[0]
    return s


def model_noise_figure(params, frequencies, folder):
    """Noise figure in dB of the compiled model from .noise with a noiseless 50 ohm source and load.

    The source's own 290 K share is added by measure.noise, so the figure holds at any circuit temperature.
    """
    frequency = checked_frequency(frequencies)
    body = [
        model_card(params),
        "vsource source 0 dc 0 ac 1",
        "rsource source rfin 50 noisy=0",
        "rload rfout 0 50 noisy=0",
        "n1 rfin rfout lna_range",
        ".options sparse",
    ]
    control = ["set appendwrite"]
    for value in frequency:
        control += [f"noise v(rfout) vsource lin 1 {value:.12g} {value:.12g}", "wrdata noise.txt inoise_spectrum",
                    "destroy all"]
    (path,) = run_deck("lna model noise figure", body, control, folder, ["noise.txt"])

    read_frequency, density = read_noise(path)
    if read_frequency.size != frequency.size or np.any(np.abs(read_frequency - frequency) > 1e-6 * frequency):
        raise MeasurementError(f"{path}: frequencies differ from the {frequency.size} asked for")
    return noise_figure_db(density, PORT_OHMS, noiseless_source=True)


def settling_time(params):
    """Time for the input branch and the loaded tank to settle to e^-12 of a step, in seconds."""
    values = check_parameters(params)
    input_decay = (values["r_in"] + PORT_OHMS) / (2 * values["l_in"])
    omega = 1 / math.sqrt(values["l_t"] * (values["c_t"] + values["c_tap"]))
    load = 1 / (PORT_OHMS + 1 / (1j * omega * values["c_tap"]))
    tank_decay = (1 / values["r_t"] + load.real) / (2 * (values["c_t"] + values["c_tap"]))
    return SETTLING_TIME_CONSTANTS / min(input_decay, tank_decay)


def source_amplitude(level_dbm):
    """Open-circuit amplitude in volts of a 50 ohm source whose available power is level_dbm."""
    return np.sqrt(8 * PORT_OHMS * 1e-3 * 10 ** (np.asarray(level_dbm, dtype=float) / 10))


def checked_levels(levels_dbm, least):
    levels = np.asarray(levels_dbm, dtype=float)
    if levels.ndim != 1 or levels.size < least:
        raise MeasurementError(f"{levels.size} drive levels given, {least} or more are needed")
    if not np.all(np.isfinite(levels)) or np.any(np.diff(levels) <= 0):
        raise MeasurementError("drive levels must be finite and rise")
    return levels


def transient_runs(params, tones, amplitudes, stop, start, step, folder, title):
    """One ngspice deck that reruns the transient at each source amplitude, and v(rfout) of each run.

    tones holds (name, node, node, frequency) of each sine source in series with the 50 ohm source resistor.
    """
    sources = [f"{name} {plus} {minus} dc 0 sin(0 {amplitudes[0]:.12g} {value:.12g})" for name, plus, minus, value in tones]
    body = [model_card(params), *sources, "rsource source rfin 50", "rload rfout 0 50", "n1 rfin rfout lna_range"]
    control = ["save v(rfout)", "set wr_singlescale", "set wr_vecnames", "set appendwrite"]
    control += ["foreach amplitude " + " ".join(f"{amplitude:.12g}" for amplitude in amplitudes)]
    control += [f"  alter @{name}[sin] = [ 0 $amplitude {value:.12g} ]" for name, _, _, value in tones]
    # the first written point can fall a step after tstart, so writing starts two steps early
    control += [f"  tran {step:.12g} {stop:.12g} {start - 2 * step:.12g} {step:.12g}", "  wrdata tone.txt v(rfout)",
                "  destroy all",
                "end"]
    (path,) = run_deck(title, body, control, folder, ["tone.txt"])

    runs = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if fields == ["time", "v(rfout)"]:
            runs.append([])
            continue
        if not runs or len(fields) != 2:
            raise MeasurementError(f"{path}:{number}: expected time and v(rfout), found {line.strip()!r}")
        try:
            runs[-1].append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: {line.strip()!r} is not a pair of numbers") from None
    if len(runs) != len(amplitudes) or any(len(run) < 2 for run in runs):
        raise MeasurementError(f"{path}: {len(runs)} runs written for {len(amplitudes)} drive levels")
    return [np.array(run) for run in runs]


@dataclass(frozen=True)
class Compression:
    input_dbm: np.ndarray
    output_dbm: np.ndarray
    p1db_dbm: float


@dataclass(frozen=True)
class TwoTone:
    tones_hz: tuple
    input_dbm: np.ndarray
    fundamental_dbm: np.ndarray
    third_dbm: np.ndarray
    iip3_sides_dbm: tuple
    iip3_dbm: float


def model_compression(params, frequency, levels_dbm, folder):
    """Single-tone sweep of the compiled model at frequency, and its input P1dB.

    levels_dbm are available powers of the 50 ohm source and must rise past 1 dB of compression. The output
    power is that of the tone in the 50 ohm load, over COMPRESSION_PERIODS whole periods after settling_time.
    """
    levels = checked_levels(levels_dbm, 2)
    if not (math.isfinite(frequency) and frequency > 0):
        raise MeasurementError(f"tone frequency {frequency} Hz is not positive")
    start = settling_time(params)
    stop = start + COMPRESSION_PERIODS / frequency
    runs = transient_runs(params, [("vtone", "source", "0", frequency)], source_amplitude(levels), stop, start, 1 / (SAMPLES_PER_PERIOD * frequency),
                          folder, "lna model compression")

    output = np.array([tone_amplitude(run[:, 0], run[:, 1], frequency, start, stop) for run in runs])
    output_dbm = dbm_from_amplitude(output)
    return Compression(input_dbm=levels, output_dbm=output_dbm, p1db_dbm=input_p1db(levels, output_dbm))


def model_two_tone(params, frequency, levels_dbm, folder):
    """Two-tone sweep of the compiled model around frequency, and its input IP3.

    Equal tones TONE_SPACING apart straddle frequency, each at an available power of levels_dbm. The
    products at 2 f1 - f2 and 2 f2 - f1 must grow 3 dB per dB within SLOPE_TOLERANCE. fundamental_dbm and
    third_dbm have one column a side (f1 and 2 f1 - f2, then f2 and 2 f2 - f1), and iip3_dbm is the lower
    side's.
    """
    levels = checked_levels(levels_dbm, 2)
    if not (math.isfinite(frequency) and frequency > 0):
        raise MeasurementError(f"tone frequency {frequency} Hz is not positive")

    # tones on a grid of half the spacing, so one window holds whole periods of tones and products
    spacing = 2 * frequency / round(2 * frequency / TONE_SPACING)
    f1, f2 = frequency - spacing / 2, frequency + spacing / 2
    lines = [f1, f2, 2 * f1 - f2, 2 * f2 - f1]
    start = settling_time(params)
    stop = start + 2 / spacing
    tones = [("vlower", "source", "middle", f1), ("vupper", "middle", "0", f2)]
    runs = transient_runs(params, tones, source_amplitude(levels), stop, start,
                          1 / (SAMPLES_PER_PERIOD * max(lines)), folder, "lna model two tones")

    powers = np.array([[dbm_from_amplitude(tone_amplitude(run[:, 0], run[:, 1], line, start, stop)) for line in lines]
                       for run in runs])
    fundamental, third = powers[:, :2], powers[:, 2:]
    for side in range(2):
        slope = np.polyfit(levels, third[:, side], 1)[0]
        if abs(slope - 3) > SLOPE_TOLERANCE:
            raise MeasurementError(
                f"the product at {lines[2 + side] / 1e9:.6g} GHz grows {slope:.3g} dB per dB, not 3, lower the levels"
            )
    sides = tuple(iip3_dbm(levels, fundamental[:, side], third[:, side]) for side in range(2))
    return TwoTone(tones_hz=(f1, f2), input_dbm=levels, fundamental_dbm=fundamental, third_dbm=third,
                   iip3_sides_dbm=sides, iip3_dbm=worst(sides, "least"))
