import warnings
from pathlib import Path

import numpy as np
import skrf
from skrf.frequency import InvalidFrequencyWarning

from measure import MeasurementError
from measure.worst import worst

# wrs2p prints seven significant digits
EDGE_TOLERANCE = 1e-6


def read_touchstone(path):
    """A 2-port Touchstone file as ngspice's wrs2p writes it, read by scikit-rf."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    if not path.read_text(errors="replace").strip():
        raise MeasurementError(f"{path}: the file holds no data")

    # the frequency order is checked below
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", InvalidFrequencyWarning)
            network = skrf.Network(path)
    except (ValueError, IndexError, EOFError) as error:
        raise MeasurementError(f"{path}: not a readable Touchstone file ({str(error).strip()})") from None

    if network.nports != 2:
        raise MeasurementError(f"{path}: {network.nports} ports, expected 2")
    if len(network.f) == 0:
        raise MeasurementError(f"{path}: the file holds an option line and no data")

    # version 1 files start noise data where the frequency first falls, and wrs2p writes none
    if network.noisy or np.any(np.diff(network.f) <= 0):
        raise MeasurementError(f"{path}: frequencies do not rise from line to line")
    if not np.all(np.isfinite(network.s)):
        raise MeasurementError(f"{path}: a value is not finite")
    if np.any(np.real(network.z0) <= 0):
        raise MeasurementError(f"{path}: reference impedance {network.z0[0, 0].real:g} ohm is not positive")
    return network


def check_coverage(frequency, start, stop):
    """Fail unless the frequencies reach from start to stop with two points or more inside."""
    frequency = np.asarray(frequency, dtype=float)
    if not start < stop:
        raise MeasurementError(f"band {start:g} to {stop:g} Hz is empty")
    if frequency.size == 0:
        raise MeasurementError("no frequencies to cover the band")

    slack = EDGE_TOLERANCE * stop
    inside = (frequency >= start - slack) & (frequency <= stop + slack)
    covered = frequency.min() <= start + slack and frequency.max() >= stop - slack
    if not covered or np.count_nonzero(inside) < 2:
        raise MeasurementError(
            f"data from {frequency.min() / 1e9:.6g} to {frequency.max() / 1e9:.6g} GHz "
            f"({np.count_nonzero(inside)} points inside) do not cover {start / 1e9:.6g} to {stop / 1e9:.6g} GHz"
        )
    return inside


def magnitude_db(values):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(values))


def worst_s21_db(network, start, stop):
    inside = check_coverage(network.f, start, stop)
    return worst(magnitude_db(network.s[inside, 1, 0]), "least")


def worst_s11_db(network, start, stop):
    inside = check_coverage(network.f, start, stop)
    return worst(magnitude_db(network.s[inside, 0, 0]), "largest")


def worst_s22_db(network, start, stop):
    inside = check_coverage(network.f, start, stop)
    return worst(magnitude_db(network.s[inside, 1, 1]), "largest")


def rollett(network):
    """Rollett K and |delta| at every frequency of the network."""
    s = network.s
    delta = np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])
    k = network.stability

    # scikit-rf gives +inf wherever S12 S21 is zero, so a unilateral stage with |S11| > 1 would read stable
    unilateral = np.abs(s[:, 0, 1] * s[:, 1, 0]) == 0
    numerator = 1 - np.abs(s[:, 0, 0]) ** 2 - np.abs(s[:, 1, 1]) ** 2 + delta**2
    k = np.where(unilateral & (numerator < 0), -np.inf, k)
    return k, delta


def worst_k(network, start, stop):
    inside = check_coverage(network.f, start, stop)
    k, _ = rollett(network)
    return worst(k[inside], "least")


def worst_delta(network, start, stop):
    inside = check_coverage(network.f, start, stop)
    _, delta = rollett(network)
    return worst(delta[inside], "largest")
