import numpy as np

from measure import MeasurementError


def dbm_from_amplitude(amplitude, ohms=50.0):
    """Power in dBm of a sine of peak amplitude in volts across ohms."""
    amplitude = np.asarray(amplitude, dtype=float)
    if np.any(amplitude <= 0) or not ohms > 0:
        raise MeasurementError("amplitude and resistance must be positive")
    return 10 * np.log10(amplitude**2 / (2 * ohms) / 1e-3)


def gain_compression_db(small_input, small_output, large_input, large_output):
    """How far the gain at the large drive lies below the gain at the small drive, from tone amplitudes."""
    amplitudes = np.array([small_input, small_output, large_input, large_output], dtype=float)
    if not np.all(np.isfinite(amplitudes)) or np.any(amplitudes <= 0):
        raise MeasurementError("tone amplitudes must be finite and positive")
    small_gain = small_output / small_input
    large_gain = large_output / large_input
    return float(20 * np.log10(small_gain / large_gain))


def checked_sweep(input_dbm, *outputs):
    input_dbm = np.asarray(input_dbm, dtype=float).ravel()
    arrays = [np.asarray(output, dtype=float).ravel() for output in outputs]
    if input_dbm.size == 0:
        raise MeasurementError("the sweep holds no points")
    if any(array.size != input_dbm.size for array in arrays):
        raise MeasurementError("input and output powers differ in length")
    if not all(np.all(np.isfinite(array)) for array in [input_dbm, *arrays]):
        raise MeasurementError("a power in the sweep is not finite")
    if np.any(np.diff(input_dbm) <= 0):
        raise MeasurementError("input power does not rise through the sweep")
    return input_dbm, arrays


def input_p1db(input_dbm, output_dbm):
    """Input power where the gain first falls 1 dB below its value at the lowest drive."""
    input_dbm, (output_dbm,) = checked_sweep(input_dbm, output_dbm)
    if input_dbm.size < 2:
        raise MeasurementError("a compression sweep needs two points or more")

    shortfall = output_dbm[0] - input_dbm[0] - (output_dbm - input_dbm) - 1
    reached = np.flatnonzero(shortfall >= 0)
    if reached.size == 0:
        raise MeasurementError(
            f"gain falls {shortfall.max() + 1:.3g} dB up to {input_dbm[-1]:.4g} dBm, the sweep never reaches 1 dB"
        )

    index = reached[0]
    low, high = input_dbm[index - 1], input_dbm[index]
    return float(low + (high - low) * -shortfall[index - 1] / (shortfall[index] - shortfall[index - 1]))


def iip3_dbm(input_dbm, fundamental_dbm, third_dbm):
    """Input IP3 where lines of slope 1 and 3 through two-tone points cross.

    Powers are those of one tone at the input, one tone at the output and one third-order product.
    """
    input_dbm, (fundamental_dbm, third_dbm) = checked_sweep(input_dbm, fundamental_dbm, third_dbm)
    fundamental_intercept = np.mean(fundamental_dbm - input_dbm)
    third_intercept = np.mean(third_dbm - 3 * input_dbm)
    return float((fundamental_intercept - third_intercept) / 2)
