"""Compression and two-tone IIP3 of the fitted model over the band at every corner, with transistor P1dB at tt."""
import argparse
import concurrent.futures
import csv
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from compression import EXTRACTED, cells  # noqa: E402
from q1_sizing import CORNERS, FIXTURE, ROOT, header, ngspice, tone_amplitudes  # noqa: E402

from measure import MeasurementError  # noqa: E402
from measure import model  # noqa: E402
from measure.compression import dbm_from_amplitude, input_p1db  # noqa: E402
from measure.tone import tone_amplitude  # noqa: E402
from measure.waves import read_waves  # noqa: E402

BUILD = ROOT / "build" / "sweeps"
FITS = ROOT / "build" / "signoff" / "lna.sim.model" / "spec" / "model"
WORKERS = 4

FREQUENCIES = [5.15e9, 5.5e9, 5.85e9]
COMPRESSION_LEVELS = {"high": np.arange(-40.0, 6.0, 1.0), "low": np.arange(-20.0, 26.0, 1.0)}
TWO_TONE_LEVELS = {"high": np.arange(-50.0, -29.0, 5.0), "low": np.arange(-20.0, 1.0, 5.0)}

# transistor points at tt and 5.5 GHz; high gain is read after the base bias settles, low gain has none
TRANSISTOR_LEVELS = {"high": [-40, -22, -16, -13, -10, -7], "low": [-20, 0, 5, 8, 10, 12, 14]}
LOW_GAIN_WINDOW = (2e-9, 6e-9)


def fitted(corner, name):
    path = FITS / corner / f"model_{name}.json"
    if not path.is_file():
        raise MeasurementError(f"{path}: no fitted model, run the model bench at {corner} first")
    return model.load_parameters(path)


def model_point(corner, name, frequency):
    params = fitted(corner, name)
    folder = BUILD / "model" / corner / name / f"{frequency / 1e9:g}"
    compression = model.model_compression(params, frequency, COMPRESSION_LEVELS[name], folder / "compression")
    two_tone = model.model_two_tone(params, frequency, TWO_TONE_LEVELS[name], folder / "two_tone")
    return corner, name, frequency, compression, two_tone


def low_gain_tone(dbm):
    folder = BUILD / "transistors" / "low"
    peak = 2 * math.sqrt(2 * 50 * 10 ** ((dbm - 30) / 10))
    fixture = FIXTURE.replace("vcore core_source 0 {vdd_lv}", "vcore core_source 0 0")
    fixture = fixture.replace("rbypass byp_on 0 1k", "vbypass bypass_source 0 {vdd_lv}\nrbypass bypass_source byp_on 1k")
    if "vcore core_source 0 0" not in fixture or "vbypass" not in fixture:
        raise MeasurementError("the low-gain fixture did not change the mode pins")
    deck = f"""lna tone {dbm} dBm, low gain\n{header('tt')}.include {folder}/cells.sp\n{fixture}
vtone tone 0 dc 0 sin(0 {peak} 5.5g)
rsource tone rfin 50
rload rfout 0 50
.options method=gear reltol=1e-4 klu
.control
save v(tone) v(rfout)
tran 2p {LOW_GAIN_WINDOW[1]} 0 4p
set wr_singlescale
set wr_vecnames
wrdata tone.txt v(tone) v(rfout)
.endc
.end
"""
    place = folder / f"tt_{dbm:g}"
    ngspice(place, "tone", deck)
    waves = read_waves(place / "tone.txt", ["time", "v(tone)", "v(rfout)"])
    return [tone_amplitude(waves["time"], waves[column], 5.5e9, *LOW_GAIN_WINDOW) for column in ("v(tone)", "v(rfout)")]


def transistor_point(name, dbm):
    if name == "high":
        folder = BUILD / "transistors" / "high"
        return name, dbm, tone_amplitudes(folder, "tt", dbm)
    return name, dbm, low_gain_tone(dbm)


def kept_transistor_rows():
    """Transistor rows of the last sweep's two files, which must hold every level of TRANSISTOR_LEVELS."""
    rows = []
    for path, kind_column, kind in ((BUILD / "model_sweeps.csv", 3, "transistors"), (BUILD / "summary.csv", 5, "transistors")):
        if not path.is_file():
            raise MeasurementError(f"{path}: no earlier sweep to take the transistor points from")
        with path.open(newline="") as stream:
            rows.append([row for row in list(csv.reader(stream))[1:] if row[kind_column] == kind])
    levels = {(row[1], float(row[4])) for row in rows[0]}
    wanted = {(name, float(dbm)) for name, values in TRANSISTOR_LEVELS.items() for dbm in values}
    if levels != wanted or len(rows[1]) != len(TRANSISTOR_LEVELS):
        raise MeasurementError("the earlier sweep does not hold every transistor point")
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--reuse-fits", action="store_true", help="read the fits of an earlier model run")
    parser.add_argument("--reuse-transistors", action="store_true",
                        help="keep the transistor points of the last sweep, whose decks have not changed")
    arguments = parser.parse_args()

    if not EXTRACTED.exists():
        sys.exit(f"sweeps: {EXTRACTED} is missing; run signoff extract signoff/lna_core.toml lna_core")
    if not arguments.reuse_fits:
        subprocess.run(["signoff", "sim", "signoff/lna.toml", "model", "--samples", "0"], cwd=ROOT, check=True)
    BUILD.mkdir(parents=True, exist_ok=True)
    for name in TRANSISTOR_LEVELS:
        cells(BUILD / "transistors" / name)

    kept = kept_transistor_rows() if arguments.reuse_transistors else None
    jobs = [(corner, name, frequency) for corner in CORNERS for name in ("high", "low") for frequency in FREQUENCIES]
    points = [] if kept else [(name, dbm) for name, levels in TRANSISTOR_LEVELS.items() for dbm in levels]
    with concurrent.futures.ProcessPoolExecutor(WORKERS) as pool:
        transistor_futures = [pool.submit(transistor_point, *point) for point in points]
        model_results = list(pool.map(model_point, *zip(*jobs)))
        transistor_results = [future.result() for future in transistor_futures]

    curves = [["corner", "range", "frequency_ghz", "kind", "input_dbm", "output_dbm", "third_dbm"]]
    summary = [["corner", "range", "frequency_ghz", "p1db_dbm", "iip3_dbm", "source"]]
    for corner, name, frequency, compression, two_tone in model_results:
        ghz = f"{frequency / 1e9:g}"
        for level, output in zip(compression.input_dbm, compression.output_dbm):
            curves.append([corner, name, ghz, "compression", f"{level:g}", f"{output:.4f}", ""])
        for level, fundamental, third in zip(two_tone.input_dbm, two_tone.fundamental_dbm, two_tone.third_dbm):
            curves.append([corner, name, ghz, "two_tone", f"{level:g}", f"{fundamental[0]:.4f}", f"{third[0]:.4f}"])
        summary.append([corner, name, ghz, f"{compression.p1db_dbm:.2f}", f"{two_tone.iip3_dbm:.2f}", "model"])

    for name in TRANSISTOR_LEVELS if not kept else ():
        tones = sorted((dbm, amplitudes) for point, dbm, amplitudes in transistor_results if point == name)
        levels = [dbm for dbm, _ in tones]
        output_dbm = [float(dbm_from_amplitude(amplitudes[1])) for _, amplitudes in tones]
        for level, output in zip(levels, output_dbm):
            curves.append(["tt", name, "5.5", "transistors", f"{level:g}", f"{output:.4f}", ""])
        try:
            p1db = f"{input_p1db(levels, output_dbm):.2f}"
        except MeasurementError as error:
            print(f"transistors, {name} gain: {error}", file=sys.stderr)
            p1db = ""
        summary.append(["tt", name, "5.5", p1db, "", "transistors"])

    if kept:
        curves += kept[0]
        summary += kept[1]

    for path, rows in ((BUILD / "model_sweeps.csv", curves), (BUILD / "summary.csv", summary)):
        with path.open("w", newline="") as stream:
            csv.writer(stream).writerows(rows)

    print(f"{'corner':8s} {'range':5s} {'GHz':>5s} {'P1dB dBm':>9s} {'IIP3 dBm':>9s}  source")
    for row in summary[1:]:
        corner, name, ghz, p1db, iip3, source = row
        print(f"{corner:8s} {name:5s} {ghz:>5s} {p1db or 'not reached':>9s} {iip3 or '':>9s}  {source}")


if __name__ == "__main__":
    main()
