import numpy as np
from scipy.interpolate import CubicSpline

from measure import MeasurementError

SAMPLES_PER_PERIOD = 64

# whole periods are counted with this slack, so a window of exactly N periods keeps all N
PERIOD_SLACK = 1e-6


def tone_amplitude(time, value, frequency, start, stop):
    """Peak amplitude of the tone at frequency over the whole periods that fit in start to stop."""
    time = np.asarray(time, dtype=float).ravel()
    value = np.asarray(value, dtype=float).ravel()
    if time.size != value.size:
        raise MeasurementError(f"{time.size} time points against {value.size} values")
    if time.size < 2:
        raise MeasurementError("a waveform needs two points or more")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise MeasurementError("a time point or value is not finite")
    if not frequency > 0:
        raise MeasurementError(f"tone frequency {frequency} Hz is not positive")

    # the spline needs rising time, so a repeated time point keeps its last value
    step = np.diff(time)
    if np.any(step < 0):
        raise MeasurementError("time runs backwards in the waveform")
    keep = np.append(step > 0, True)
    time = time[keep]
    value = value[keep]

    span = time[-1] - time[0]
    slack = PERIOD_SLACK * span
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasurementError(
            f"window {start:.6g} to {stop:.6g} s lies outside the data, {time[0]:.6g} to {time[-1]:.6g} s"
        )

    periods = int(np.floor((stop - start) * frequency + PERIOD_SLACK))
    if periods < 1:
        raise MeasurementError(
            f"window {start:.6g} to {stop:.6g} s holds less than one period at {frequency:.6g} Hz"
        )

    # uniform grid over whole periods
    inside = np.count_nonzero((time >= start) & (time <= stop))
    count = max(SAMPLES_PER_PERIOD * periods, 2 * inside)
    grid = start + np.arange(count) * (periods / frequency / count)
    uniform = CubicSpline(time, value)(grid)

    # discrete fourier sum
    phasor = np.sum(uniform * np.exp(-2j * np.pi * frequency * grid))
    return float(2 * np.abs(phasor) / count)
