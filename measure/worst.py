import numpy as np

from measure import MeasurementError

SENSES = ("least", "largest")


def worst(values, sense):
    """The worst of values: the least for a lower limit, the largest for an upper one."""
    if sense not in SENSES:
        raise MeasurementError(f"unknown sense {sense!r}, expected 'least' or 'largest'")

    array = np.asarray(values, dtype=float).ravel()
    if array.size == 0:
        raise MeasurementError("no values to pick the worst from")
    if np.any(np.isnan(array)):
        raise MeasurementError("a value is not a number")

    if sense == "least":
        return float(array.min())
    return float(array.max())
