from pathlib import Path

import numpy as np
import skrf

from measure import MeasurementError
from measure.worst import worst

FREQUENCY_UNITS = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}
OPTION_LINE = "# Hz S RI R 50"

# wrs2p prints seven significant digits
EDGE_TOLERANCE = 1e-6


def parse_options(path, number, text):
    tokens = text[1:].lower().split()
    unit = None
    z0 = None
    seen = set()
    index = 0
    while index < len(tokens):
        token = tokens[index]
        if token in FREQUENCY_UNITS:
            unit = FREQUENCY_UNITS[token]
        elif token in ("s", "ri"):
            seen.add(token)
        elif token == "r" and index + 1 < len(tokens):
            index += 1
            try:
                z0 = float(tokens[index])
            except ValueError:
                raise MeasurementError(f"{path}:{number}: reference {tokens[index]!r} is not a number") from None
        else:
            raise MeasurementError(f"{path}:{number}: option {token!r} is not read, expected {OPTION_LINE!r}")
        index += 1

    if unit is None or z0 is None or seen != {"s", "ri"}:
        raise MeasurementError(f"{path}:{number}: option line {text!r} is incomplete, expected {OPTION_LINE!r}")
    if z0 <= 0:
        raise MeasurementError(f"{path}:{number}: reference impedance {z0} ohm is not positive")
    return unit, z0


def read_touchstone(path):
    """Read a 2-port Touchstone file in RI format, as ngspice's wrs2p writes it."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")

    options = None
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        text = line.split("!", 1)[0].strip()
        if not text:
            continue

        if text.startswith("#"):
            if options is not None:
                raise MeasurementError(f"{path}:{number}: a second option line")
            options = parse_options(path, number, text)
            continue
        if options is None:
            raise MeasurementError(f"{path}:{number}: data before the option line")

        fields = text.split()
        if len(fields) != 9:
            raise MeasurementError(f"{path}:{number}: expected 9 numbers on a line, found {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: {text!r} is not a line of numbers") from None

    if options is None and not rows:
        raise MeasurementError(f"{path}: the file holds no data")
    if not rows:
        raise MeasurementError(f"{path}: the file holds an option line and no data")

    unit, z0 = options
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not finite")
    frequency = data[:, 0] * unit
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: frequencies do not rise from line to line")

    # columns run S11, S21, S12, S22
    values = data[:, 1::2] + 1j * data[:, 2::2]
    s = np.empty((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0] = values[:, 0]
    s[:, 1, 0] = values[:, 1]
    s[:, 0, 1] = values[:, 2]
    s[:, 1, 1] = values[:, 3]

    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=z0, name=path.stem)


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
    s11 = network.s[:, 0, 0]
    s12 = network.s[:, 0, 1]
    s21 = network.s[:, 1, 0]
    s22 = network.s[:, 1, 1]
    delta = np.abs(s11 * s22 - s12 * s21)

    # zero reverse transmission gives an infinite K, signed by the numerator
    with np.errstate(divide="ignore", invalid="ignore"):
        k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + delta**2) / (2 * np.abs(s12 * s21))
    return k, delta


def worst_k(network, start, stop):
    inside = check_coverage(network.f, start, stop)
    k, _ = rollett(network)
    return worst(k[inside], "least")


def worst_delta(network, start, stop):
    inside = check_coverage(network.f, start, stop)
    _, delta = rollett(network)
    return worst(delta[inside], "largest")
