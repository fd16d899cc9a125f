"""Settled gain compression and input P1dB of the lna at 5.5 GHz at every corner, on the extracted core."""
import concurrent.futures
import math
import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from q1_sizing import BUILD as SIZING_BUILD, CORNERS, ROOT, WORKERS, tone_amplitudes  # noqa: E402

from measure.compression import dbm_from_amplitude, gain_compression_db, input_p1db  # noqa: E402

BUILD = SIZING_BUILD.parent / "compression"
EXTRACTED = ROOT / "build" / "extracted" / "lna_core.spice"
LEVELS = [-40, -22, -16, -13, -10, -7]


def cells(folder):
    """coils and the lna around the extracted core, in folder/cells.sp"""
    folder.mkdir(parents=True, exist_ok=True)
    texts = [(ROOT / "cells" / f"{name}.sp").read_text() for name in ("coil", "lna")] + [EXTRACTED.read_text()]
    (folder / "cells.sp").write_text("\n".join(texts))


def point(corner, dbm):
    folder = BUILD / corner
    return corner, dbm, tone_amplitudes(folder, corner, dbm)


def main():
    if not EXTRACTED.exists():
        sys.exit(f"compression: {EXTRACTED} is missing; run signoff extract signoff/lna_core.toml lna_core")
    if BUILD.exists():
        shutil.rmtree(BUILD)
    for corner in CORNERS:
        cells(BUILD / corner)
    jobs = [(corner, dbm) for corner in CORNERS for dbm in LEVELS]
    with concurrent.futures.ProcessPoolExecutor(WORKERS) as pool:
        results = list(pool.map(point, *zip(*jobs)))

    print("lna at 5.5 GHz on the extracted core, read over 30 to 40 ns after the tone starts")
    print(f"{'corner':8s}  {'gain dB':>7s}  {'compression at -22 dBm':>22s}  {'input P1dB dBm':>14s}")
    for corner in CORNERS:
        tones = {dbm: amplitudes for name, dbm, amplitudes in results if name == corner}
        small = tones[LEVELS[0]]
        gain = 20 * math.log10(2 * small[1] / small[0])
        compression = gain_compression_db(*small, *tones[-22])
        # the source's open-circuit amplitude is twice what it delivers into 50 ohm
        output_dbm = [float(dbm_from_amplitude(tones[dbm][1])) for dbm in LEVELS]
        try:
            p1db = f"{input_p1db(LEVELS, output_dbm):14.1f}"
        except Exception as error:
            p1db = f"{'not reached':>14s}"
            print(f"{corner}: {error}", file=sys.stderr)
        print(f"{corner:8s}  {gain:7.2f}  {compression:22.2f}  {p1db}")


if __name__ == "__main__":
    main()
