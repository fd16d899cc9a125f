from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from measure import MeasurementError
from measure.sparam import check_coverage
from measure.worst import worst

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0


def noise_factor(input_noise, source_ohms, noiseless_source=False):
    """Noise factor from the input-referred noise density in V/sqrt(Hz).

    The density holds the source's own noise at 290 K, or with noiseless_source none of it, in which case
    the source's 290 K share is added here.
    """
    if not source_ohms > 0:
        raise MeasurementError(f"source resistance {source_ohms} ohm is not positive")
    density = np.asarray(input_noise, dtype=float)
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise MeasurementError("input noise density must be finite and positive")
    share = density**2 / (4 * BOLTZMANN * REFERENCE_KELVIN * source_ohms)
    return 1 + share if noiseless_source else share


def noise_figure_db(input_noise, source_ohms, noiseless_source=False):
    return 10 * np.log10(noise_factor(input_noise, source_ohms, noiseless_source))


def read_noise(path):
    """Frequency and input noise density from 'wrdata FILE inoise_spectrum'."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")

    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue

        # header written under 'set wr_vecnames'
        if not rows and fields == ["frequency", "inoise_spectrum"]:
            continue

        if len(fields) != 2:
            raise MeasurementError(
                f"{path}:{number}: expected frequency and inoise_spectrum, found {len(fields)} fields"
            )
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: {line.strip()!r} is not a pair of numbers") from None

    if not rows:
        raise MeasurementError(f"{path}: the file holds no data")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path}: frequencies do not rise from line to line")
    if np.any(data[:, 1] <= 0):
        raise MeasurementError(f"{path}: a noise density is zero or negative")
    return data[:, 0], data[:, 1]


def worst_noise_figure_db(frequency, input_noise, source_ohms, start, stop, noiseless_source=False):
    inside = check_coverage(frequency, start, stop)
    return worst(noise_figure_db(np.asarray(input_noise)[inside], source_ohms, noiseless_source), "largest")


def noise_figure_near_db(frequency, input_noise, source_ohms, target, noiseless_source=False):
    """Noise figure at the point nearest target, which must lie within the data."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.size == 0 or not frequency.min() <= target <= frequency.max():
        raise MeasurementError(f"{target / 1e9:.6g} GHz lies outside the noise data")
    index = int(np.argmin(np.abs(frequency - target)))
    return float(noise_figure_db(np.asarray(input_noise)[index], source_ohms, noiseless_source))


@dataclass(frozen=True)
class NoiseParameters:
    fmin: float
    rn: float
    yopt: complex

    @property
    def nfmin_db(self):
        return 10 * np.log10(self.fmin)

    @property
    def zopt(self):
        return 1 / self.yopt

    @property
    def ropt(self):
        return self.zopt.real

    def noise_factor(self, source_admittance):
        admittance = np.asarray(source_admittance, dtype=complex)
        return self.fmin + self.rn / admittance.real * np.abs(admittance - self.yopt) ** 2


def fit_noise_parameters(source_admittance, noise_factor, reference_ohms=50.0):
    """Fmin, Rn and Yopt fitted to the noise factor at four or more source admittances of one frequency."""
    admittance = np.asarray(source_admittance, dtype=complex).ravel()
    factor = np.asarray(noise_factor, dtype=float).ravel()
    if admittance.size != factor.size:
        raise MeasurementError(f"{admittance.size} source admittances against {factor.size} noise factors")
    if admittance.size < 4:
        raise MeasurementError(f"{admittance.size} source admittances cannot fix four noise parameters")
    if not np.all(np.isfinite(admittance)) or not np.all(np.isfinite(factor)):
        raise MeasurementError("a source admittance or noise factor is not finite")
    if np.any(admittance.real <= 0):
        raise MeasurementError("a source admittance has no positive conductance")

    # normalized admittances
    g = admittance.real * reference_ohms
    b = admittance.imag * reference_ohms

    # F g = p g + rn (g^2 + b^2) + q b + r, where p = Fmin - 2 rn gopt, q = -2 rn bopt, r = rn |yopt|^2
    matrix = np.column_stack([g, g**2 + b**2, b, np.ones_like(g)])
    singular = np.linalg.svd(matrix, compute_uv=False)
    if singular[-1] < 1e-9 * singular[0]:
        raise MeasurementError("source admittances on one circle or line leave the fit underdetermined")
    (p, rn, q, r), *_ = np.linalg.lstsq(matrix, factor * g, rcond=None)

    if not rn > 0:
        raise MeasurementError(f"fitted Rn of {rn * reference_ohms:.4g} ohm is not positive")
    bopt = -q / (2 * rn)
    gopt_squared = r / rn - bopt**2
    if not gopt_squared > 0:
        raise MeasurementError("fitted Gopt is not real and positive")
    gopt = np.sqrt(gopt_squared)
    fmin = p + 2 * rn * gopt

    # the linear form weights each point by g, so refine on the noise factor itself
    def residual(parameters):
        fmin, rn, gopt, bopt = parameters
        return fmin + rn / g * ((g - gopt) ** 2 + (b - bopt) ** 2) - factor

    result = least_squares(residual, [fmin, rn, gopt, bopt], x_scale="jac")
    fmin, rn, gopt, bopt = result.x
    if not (result.success and rn > 0 and gopt > 0):
        raise MeasurementError(f"the noise-parameter fit did not converge: {result.message}")

    yopt = complex(gopt, bopt) / reference_ohms
    return NoiseParameters(fmin=float(fmin), rn=float(rn * reference_ohms), yopt=yopt)



def read_noise_contributions(path, source_ohms):
    """Each device's share of the noise factor less one, from 'print all' after a one-point .noise.

    The summary gives every generator's output density in V/sqrt(Hz). A device's total is an entry that
    no other entry's name begins, its mechanisms carry a suffix after an underscore or a space.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    if not source_ohms > 0:
        raise MeasurementError(f"source resistance {source_ohms} ohm is not positive")
    entries = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, value = line.strip().rpartition(" = ")
        if not equals:
            raise MeasurementError(f"{path}:{number}: {line.strip()!r} is not 'name = value'")
        try:
            entries[name] = float(value)
        except ValueError:
            raise MeasurementError(f"{path}:{number}: {value!r} is not a number") from None

    for needed in ("inoise_spectrum", "onoise_spectrum"):
        if not entries.get(needed, 0) > 0:
            raise MeasurementError(f"{path}: no positive {needed}")

    names = [name[len("onoise_"):] for name in entries if name.startswith("onoise_") and name != "onoise_spectrum"]
    devices = [name for name in names if not any(name.startswith((other + "_", other + " ")) for other in names)]
    output = sum(entries[f"onoise_{name}"] ** 2 for name in devices)
    if abs(output / entries["onoise_spectrum"] ** 2 - 1) > 1e-3:
        raise MeasurementError(f"{path}: the devices add up to {output / entries['onoise_spectrum'] ** 2:.4f} "
                               "of the output noise")

    gain = entries["onoise_spectrum"] / entries["inoise_spectrum"]
    source = 4 * BOLTZMANN * REFERENCE_KELVIN * source_ohms
    return {name: (entries[f"onoise_{name}"] / gain) ** 2 / source for name in devices}
