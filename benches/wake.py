import os
import sys
from pathlib import Path

import numpy as np

# the measure package sits one folder above this script, the modes measurements beside it
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasurementError  # noqa: E402
from measure.waves import read_waves  # noqa: E402
from modes import WINDOW, crossings, first_after, gain_db  # noqa: E402

SETTLED_AFTER = 300e-9
MARGIN = 1e-9
COLUMNS = ["time", "v(tone)", "v(rfout)", "v(ready)", "v(pd)", "v(vdd_lv)", "v(iref)"]


def measure(waves):
    time = waves["time"]
    threshold = float(np.median(waves["vdd_lv"])) / 2
    wake = first_after(crossings(time, waves["pd"], threshold, False), time[0], "PD falling")
    ready = first_after(crossings(time, waves["ready"], threshold, True), wake, "READY rising after PD falls")

    # the gain from the edge of READY, and once settled
    at_ready = gain_db(waves, ready, ready + WINDOW)
    settled = ready + SETTLED_AFTER + MARGIN
    if settled + WINDOW > time[-1] * (1 + 1e-9):
        raise MeasurementError("the settled window ends after the run")
    final = gain_db(waves, settled, settled + WINDOW)
    return {
        "wake_time_ns": (ready - wake) * 1e9,
        "gain_ready_db": at_ready,
        "gain_settled_db": final,
        "gain_error_db": abs(at_ready - final),
    }


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("wake: give the run folder as an argument or in SIGNOFF_DIR")
    try:
        waves = read_waves(Path(folder) / "wake.txt", COLUMNS)
        figures = measure(dict(zip(["time", "tone", "rfout", "ready", "pd", "vdd_lv", "iref"], waves.values())))
    except MeasurementError as error:
        sys.exit(f"wake: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
