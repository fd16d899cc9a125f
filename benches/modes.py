import math
import os
import sys
from pathlib import Path

import numpy as np

# the measure package sits one folder above this script
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasurementError  # noqa: E402
from measure.tone import tone_amplitude  # noqa: E402
from measure.waves import read_waves  # noqa: E402

TONE_HZ = 5.5e9
WINDOW = 110 / TONE_HZ
MARGIN = 1e-9
TAP_WINDOW = 10 / TONE_HZ
WHOLE_TONE = 0.99
COLUMNS = ["time", "v(tone)", "v(rfout)", "v(ready)", "v(core_on)", "v(byp_on)", "v(vdd_lv)",
           "v(xdut.xcore.tap)"]


def read_modes(path):
    waves = read_waves(path, COLUMNS)
    return dict(zip(["time", "tone", "rfout", "ready", "core_on", "byp_on", "vdd_lv", "tap"], waves.values()))


def crossings(time, value, level, rising):
    above = value > level
    edges = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    share = (level - value[edges]) / (value[edges + 1] - value[edges])
    return time[edges] + share * (time[edges + 1] - time[edges])


def first_after(times, start, what):
    later = times[times > start]
    if later.size == 0:
        raise MeasurementError(f"{what} never happens after {start * 1e9:.3f} ns")
    return later[0]


def ready_level(waves, start, stop, threshold):
    inside = (waves["time"] >= start) & (waves["time"] <= stop)
    return int(bool(np.all(waves["ready"][inside] > threshold)))


def gain_db(waves, start, stop):
    output = tone_amplitude(waves["time"], waves["rfout"], TONE_HZ, start, stop)
    source = tone_amplitude(waves["time"], waves["tone"], TONE_HZ, start, stop)
    if not output > 0 or not source > 0:
        raise MeasurementError(f"no tone found between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    # the bench gates the tone, so a window that a burst covers only in part would read low
    if source < WHOLE_TONE * np.max(np.abs(waves["tone"])):
        raise MeasurementError(f"the tone is not whole between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    # transducer gain into 50 ohm from the open-circuit source voltage
    return 20 * math.log10(2 * output / source)


def measure(waves):
    time = waves["time"]
    threshold = float(np.median(waves["vdd_lv"])) / 2
    ready_rises = crossings(time, waves["ready"], threshold, True)

    # high gain
    core_rise = first_after(crossings(time, waves["core_on"], threshold, True), time[0], "core_on rising")
    tap_grid = np.linspace(core_rise - MARGIN - TAP_WINDOW, core_rise - MARGIN, 200, endpoint=False)
    if tap_grid[0] < time[0]:
        raise MeasurementError("core_on rises too early to read the tap before it")
    tap = float(np.mean(np.interp(tap_grid, time, waves["tap"])))
    high_start = first_after(ready_rises, core_rise, "READY rising in high gain") + MARGIN

    # low gain
    bypass_rise = first_after(crossings(time, waves["byp_on"], threshold, True), high_start, "byp_on rising")
    low_start = first_after(ready_rises, bypass_rise, "READY rising in low gain") + MARGIN

    # off
    bypass_fall = first_after(crossings(time, waves["byp_on"], threshold, False), low_start, "byp_on falling")
    off_start = first_after(ready_rises, bypass_fall, "READY rising in off") + MARGIN

    figures = {}
    for mode, start in (("hg", high_start), ("lg", low_start), ("off", off_start)):
        stop = start + WINDOW
        if stop > time[-1] * (1 + 1e-9):
            raise MeasurementError(f"the {mode} window ends after the run")
        figures[f"gain_{mode}_db"] = gain_db(waves, start, stop)
        figures[f"ready_{mode}"] = ready_level(waves, start, stop, threshold)
    figures["v_tap_before_hg"] = tap

    figures["modes_ok"] = (
        int(figures["gain_hg_db"] >= 11 and figures["ready_hg"] == 1)
        + int(-6 <= figures["gain_lg_db"] <= 0 and figures["ready_lg"] == 1)
        + int(figures["gain_off_db"] < -20 and figures["ready_off"] == 1)
    )
    return figures


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("modes: give the run folder as an argument or in SIGNOFF_DIR")
    try:
        figures = measure(read_modes(Path(folder) / "modes.txt"))
    except MeasurementError as error:
        sys.exit(f"modes: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
