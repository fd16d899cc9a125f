import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasurementError  # noqa: E402
from measure.compression import gain_compression_db  # noqa: E402
from measure.tone import tone_amplitude  # noqa: E402
from measure.waves import read_waves  # noqa: E402

TONE_HZ = 5.5e9
# windows as in vce_hg.sp: the large tone after about three time constants of the base bias
SMALL_WINDOW = (5e-9, 10e-9)
LARGE_WINDOW = (30e-9, 40e-9)
COLUMNS = ["time", "v(tone)", "v(rfout)"]


def amplitudes(path, window):
    waves = read_waves(path, COLUMNS)
    return [tone_amplitude(waves["time"], waves[name], TONE_HZ, *window) for name in ("v(tone)", "v(rfout)")]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        small = amplitudes(folder / "small.txt", SMALL_WINDOW)
        large = amplitudes(folder / "large.txt", LARGE_WINDOW)
        compression = gain_compression_db(*small, *large)
    except MeasurementError as error:
        print(f"vce_hg: {error}", file=sys.stderr)
        return 1

    # transducer gain: twice the load voltage over the open-circuit source voltage
    print(f"gain_small_db = {20 * math.log10(2 * small[1] / small[0]):.4f}")
    print(f"compression_22dbm_db = {compression:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
