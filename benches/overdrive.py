import argparse
import csv
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import power_down  # noqa: E402
from measure import MeasurementError  # noqa: E402
from measure import devices  # noqa: E402

DECK = ROOT / "benches" / "overdrive.sp"

# supplies up, core_on, byp_on, pd
MODES = {
    "high_gain": (1, 1, 0, 0),
    "low_gain": (1, 0, 1, 0),
    "off": (1, 0, 0, 0),
    "power_down": (1, 0, 0, 1),
    "supplies_off": (0, 0, 0, 0),
}

# modes that bind a row at a corner, from make overdrive's table (README, absolute maximum ratings); the CI rows run
# these alone, since a mode on the extracted core costs about 11 CPU minutes
BINDING = {"ff_cold": ["high_gain", "low_gain"], "ss_hot": ["high_gain"]}

# the deck stores 30 to 35 ns only, after the base bias has settled under the tone
WINDOW = (30e-9, 35e-9)
# ngspice stores its first point within one step of the start
EDGE = 4e-12

# solver settings, the deck's own first: where KLU loses the operating point (power-down at ss_hot and low gain
# at ff_hot, extracted), the mode runs again with the sparse solver, which found vce_hg's at tt and 2.75 V, and
# then with 1 pS on every node in place of rshunt and gmin; the run fails only when every one has failed
SETTINGS = [
    None,
    (".options method=gear reltol=1e-4 sparse rshunt=1e10 gmin=1e-9", "4p"),
    (".options method=gear reltol=1e-4 sparse rshunt=1e12", "4p"),
]


def mode_lines(mode):
    supplies, core, bypass, down = MODES[mode]
    return [f".param supplies_on={supplies} core_level={core} bypass_level={bypass} pd_level={down}"]


def run_mode(mode, folder, header, netlist, listed):
    saves = [f"v({node})" for node in devices.saved_nodes(listed)]
    power_down.run_with_settings(
        lambda: power_down.configured_deck(DECK, folder / mode, header, netlist, [], saves, mode_lines(mode)),
        ["overdrive.raw"], SETTINGS, f"overdrive: {mode}")
    waves = devices.read_raw(folder / mode / "overdrive.raw")
    if waves["time"][0] > WINDOW[0] + EDGE or waves["time"][-1] < WINDOW[1] - EDGE:
        raise MeasurementError(f"{mode}: the run covers {waves['time'][0] * 1e9:.2f} to "
                               f"{waves['time'][-1] * 1e9:.2f} ns, not the window")
    return devices.device_peaks(listed, waves, *WINDOW)


def worst(peaks_by_mode):
    """Per figure, the largest voltage over the modes, with its mode."""
    result = {}
    for mode, peaks in peaks_by_mode.items():
        for figure, peak in peaks.items():
            if figure not in result or peak.value > result[figure][1].value:
                result[figure] = (mode, peak)
    return result


def record(path, corner, peaks_by_mode):
    """One row a mode and figure, appended, for make overdrive's table."""
    new = not path.is_file()
    with open(path, "a", newline="") as stream:
        writer = csv.writer(stream)
        if new:
            writer.writerow(["corner", "mode", "figure", "value_v", "limit_v", "device", "terminals", "time_ns"])
        for mode, peaks in peaks_by_mode.items():
            for peak in peaks.values():
                writer.writerow([corner, mode, peak.figure, f"{peak.value:.4f}", peak.limit, peak.device,
                                 peak.terminals, f"{peak.time * 1e9:.3f}"])


def table(path, corners=(), modes=()):
    """Markdown table of a record: the largest voltage of each class by corner and mode, limits in the header.
    Every pair of the corners and modes given must be in the record."""
    try:
        with open(path, newline="") as stream:
            rows = list(csv.DictReader(stream))
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    figures = list(devices.LIMITS)
    cells = {}
    for row in rows:
        try:
            key = (row["corner"], row["mode"])
            if row["figure"] not in devices.LIMITS or row["mode"] not in MODES:
                raise KeyError(row["figure"])
            cells.setdefault(key, {})[row["figure"]] = (float(row["value_v"]), row["device"])
        except (KeyError, ValueError, TypeError):
            raise MeasurementError(f"{path}: an unreadable row {row}") from None
    if not cells:
        raise MeasurementError(f"{path} holds no row")
    absent = [f"{corner} {mode}" for corner in corners for mode in modes if (corner, mode) not in cells]
    if absent:
        raise MeasurementError(f"{path} lacks {', '.join(absent)}")
    header = ["Corner", "Mode"] + [f"{figure} (limit {devices.LIMITS[figure][1]} V)" for figure in figures]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for (corner, mode), values in cells.items():
        missing = [figure for figure in figures if figure not in values]
        if missing:
            raise MeasurementError(f"{path}: {corner} {mode} lacks {', '.join(missing)}")
        entries = []
        for figure in figures:
            value, device = values[figure]
            mark = " (over)" if value > devices.LIMITS[figure][1] else ""
            entries.append(f"{value:.3f}{mark} {device.split('.')[-1]}")
        lines.append(f"| {corner} | {mode} | " + " | ".join(entries) + " |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="device voltages under a +5 dBm tone at RFIN")
    parser.add_argument("modes", nargs="*", help=f"any of {', '.join(MODES)}")
    parser.add_argument("--table", type=Path, help="print the table of a record and run nothing")
    parser.add_argument("--corners", nargs="*", default=[], help="corners the table must hold")
    arguments = parser.parse_args()

    if arguments.table:
        try:
            sys.stdout.write(table(arguments.table, arguments.corners, arguments.modes))
        except MeasurementError as error:
            print(f"overdrive: {error}", file=sys.stderr)
            return 1
        return 0

    if not arguments.modes:
        corner = os.environ.get("SIGNOFF_CORNER", "")
        if corner not in BINDING:
            print(f"overdrive: no mode given, and no binding mode is listed for corner '{corner}'", file=sys.stderr)
            return 1
        arguments.modes = BINDING[corner]
    unknown = [mode for mode in arguments.modes if mode not in MODES]
    if unknown or not arguments.modes:
        print(f"overdrive: give modes from {', '.join(MODES)}, not {' '.join(unknown) or 'none'}", file=sys.stderr)
        return 1
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    # the modes run side by side unless OVERDRIVE_WORKERS caps them
    workers = int(os.environ.get("OVERDRIVE_WORKERS", len(arguments.modes)))
    try:
        listed = power_down.listed_devices([DECK], netlist)
        with ThreadPoolExecutor(max_workers=workers) as pool:
            runs = {mode: pool.submit(run_mode, mode, folder, header, netlist, listed) for mode in arguments.modes}
            peaks_by_mode = {mode: run.result() for mode, run in runs.items()}
    except MeasurementError as error:
        print(f"overdrive: {error}", file=sys.stderr)
        return 1

    if os.environ.get("OVERDRIVE_RECORD"):
        record(Path(os.environ["OVERDRIVE_RECORD"]), os.environ.get("SIGNOFF_CORNER", "unknown"), peaks_by_mode)

    for mode, peaks in peaks_by_mode.items():
        for figure, peak in peaks.items():
            print(f"{mode}_{figure} = {peak.value:.4f}")
    for figure, (mode, peak) in worst(peaks_by_mode).items():
        print(f"{figure} = {peak.value:.4f}")
        print(f"{mode}: {devices.describe(peak)}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
