"""High-gain S21 of the lna with extra tank capacitance and without supply decoupling."""
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from q1_sizing import FIXTURE, ROOT, header, ngspice, write_cells  # noqa: E402

BUILD = ROOT / "build" / "review_cases"

VARIANTS = {
    "as designed": [],
    "0.1 pF more at the tank node": [("lna_amp", r"xc2 tap vss cap_cmim .*", lambda match: f"{match[0]}\nxw_extra tank vss cparasitic c=100f")],
    "no vdd decoupling": [("lna_core", r"x(dec_vdd|damp_c|damp_r)\d* .*", lambda match: "")],
}


def s21(folder):
    deck = f"""lna high-gain s21\n{header('tt')}.include {folder}/cells.sp\n{FIXTURE}
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50
.control
sp lin 15 5.15g 5.85g
let band = db(s_2_1)
print band
sp lin 81 0.5g 4.5g
let below = db(s_2_1)
let peak = maximum(below)
print peak
.endc
.end
"""
    text = ngspice(folder, "s21", deck)
    band = np.array(re.findall(r"(?m)^\d+\s+\S+\s+(\S+)\s*$", text), dtype=float)
    peak = float(re.search(r"(?m)^peak = (\S+)", text)[1])
    if band.size != 15:
        raise RuntimeError(f"band S21 missing in {folder}/s21.log")
    return band, peak


def main():
    print("high-gain S21 at tt on the schematic, 0.5 nH of supply route (dB)")
    print(f"{'case':32s} {'5.15 GHz':>9s} {'5.5 GHz':>9s} {'5.85 GHz':>9s} {'peak 0.5-4.5 GHz':>17s}")
    for number, (name, changes) in enumerate(VARIANTS.items()):
        folder = BUILD / f"case{number}"
        write_cells(folder, changes)
        band, peak = s21(folder)
        print(f"{name:32s} {band[0]:9.2f} {band[7]:9.2f} {band[-1]:9.2f} {peak:17.2f}")


if __name__ == "__main__":
    main()
