import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasurementError  # noqa: E402
from measure import devices  # noqa: E402

DECKS = [ROOT / "benches" / "power_down.sp", ROOT / "benches" / "power_down_lv_first.sp"]
STDCELL_SPICE = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

PROBES = ["i(vprobe_vdd)", "i(vprobe_lv)", "i(vprobe_logic)", "i(vprobe_iref)"]
PINS = ["vdd", "vdd_lv", "pd", "rst_n", "clk", "core_on", "byp_on", "ready", "iref"]

# windows of each deck in ns, each with the levels it expects: vdd, vdd_lv, pd, rst_n (1 up, 0 down)
# every window spans whole periods of the 25 ns clock
WINDOWS = {
    "vdd_first": ("power_down", (350, 450), (1, 0, 0, 0)),
    "both_up": ("power_down", (700, 800), (1, 1, 0, 0)),
    "pd_high": ("power_down", (950, 1050), (1, 1, 1, 1)),
    "lv_removed": ("power_down", (1500, 1600), (1, 0, 0, 0)),
    "lv_first": ("power_down_lv_first", (750, 850), (1, 1, 0, 0)),
}
POWER_DOWN = ("pd_high", "lv_removed", "vdd_first")
CLOCKED = ("pd_high", "lv_removed")
# rising clk edges that a clocked window of four periods must hold
CLOCK_EDGES = 3
SETTLED = ("vdd_first", "both_up", "lv_removed", "lv_first")

# a pin counts as up above 90% of its supply and as down below 10%
UP, DOWN = 0.9, 0.1


def corner_lines(header):
    return [line for line in Path(header).read_text().splitlines() if line.startswith((".param", ".temp"))]


def configured_deck(source, folder, header, netlist, extra_includes, saves, tail=()):
    """The deck with the corner, the configured core, the project's cells and the save list in place."""
    lines = source.read_text().splitlines()
    body = [lines[0], f".include {header}", f".include {netlist}"]
    body += [f".include {path}" for path in extra_includes]
    for line in lines[1:]:
        if line.startswith(".include ../cells/"):
            body.append(f".include {ROOT / 'cells' / line.rsplit('/', 1)[1]}")
        elif line.startswith(".include "):
            body.append(f".include {ROOT / 'benches' / line.split()[1]}")
        elif line.strip() == ".end":
            break
        else:
            body.append(line)
    body += [f".save {' '.join(saves[index:index + 8])}" for index in range(0, len(saves), 8)]
    body += list(tail) + corner_lines(header) + [".end"]
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / source.name
    deck.write_text("\n".join(body) + "\n")
    return deck


def listed_devices(decks, netlist):
    """Transistors of the core under each deck's one xdut line, which every deck must share."""
    lines = set()
    for deck in decks:
        found = [line for line in deck.read_text().splitlines() if line.lower().startswith("xdut ")]
        if len(found) != 1:
            raise MeasurementError(f"{deck} holds {len(found)} xdut lines, not one")
        lines.add(" ".join(found[0].lower().split()))
    if len(lines) != 1:
        raise MeasurementError("the decks connect xdut differently")
    return devices.flat_devices([netlist, ROOT / "cells" / "lna.sp", ROOT / "cells" / "coil.sp"], list(lines))


def run_ngspice(deck, outputs):
    folder = deck.parent
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    log = folder / f"{deck.stem}.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck.name, "-o", log.name], cwd=folder, capture_output=True,
                            text=True, env=environment)
    text = log.read_text(errors="replace") if log.is_file() else ""
    errors = [line for line in text.splitlines() if "error" in line.lower()]
    if result.returncode != 0 or errors:
        raise MeasurementError(f"ngspice failed on {deck}: {' | '.join(errors[:5]) or result.stderr[-500:]}")
    missing = [output for output in outputs if not (folder / output).is_file()]
    if missing:
        raise MeasurementError(f"ngspice wrote no {', '.join(missing)} in {folder}")


def window_average(time, values, start, stop):
    """Mean over [start, stop] by the trapezoidal rule, with the ends interpolated."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasurementError(f"the window {start * 1e9:.1f} to {stop * 1e9:.1f} ns lies outside the data")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    samples = np.interp(grid, time, values)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(grid)) / 2 / (stop - start))


def seconds(name):
    return tuple(edge * 1e-9 for edge in WINDOWS[name][1])


def check_levels(waves, name, expected, vdd, vdd_lv):
    start, stop = seconds(name)
    time = waves["time"]
    inside = (time >= start) & (time <= stop)
    supplies = (("vdd", vdd), ("vdd_lv", vdd_lv), ("pd", vdd_lv), ("rst_n", vdd_lv))
    for (node, full), level in zip(supplies, expected):
        values = waves[f"v({node})"][inside]
        if level and np.min(values) < UP * full or not level and np.max(values) > DOWN * full:
            raise MeasurementError(f"window {name}: {node} is not {'up' if level else 'down'} throughout")


def rising_edges(time, values, start, stop, level):
    inside = (time >= start) & (time <= stop)
    high = values[inside] > level
    return int(np.count_nonzero(high[1:] & ~high[:-1]))


def figures(runs, vdd, vdd_lv):
    """Currents from the waveforms of each deck, by deck name."""
    for name, (deck, _, expected) in WINDOWS.items():
        check_levels(runs[deck], name, expected, vdd, vdd_lv)
    for name in CLOCKED:
        waves = runs[WINDOWS[name][0]]
        if rising_edges(waves["time"], waves["v(clk)"], *seconds(name), vdd_lv / 2) < CLOCK_EDGES:
            raise MeasurementError(f"window {name}: clk does not run")

    def average(probe, name):
        waves = runs[WINDOWS[name][0]]
        return window_average(waves["time"], waves[probe], *seconds(name))

    # each source is counted on its own, so that no current hides another by its sign
    def total(name):
        supply = abs(average("i(vprobe_vdd)", name))
        low = abs(average("i(vprobe_lv)", name) + average("i(vprobe_logic)", name))
        reference = abs(average("i(vprobe_iref)", name))
        return supply + low + reference

    results = {f"{name}_current_ua": total(name) * 1e6 for name in POWER_DOWN}
    results["pd_current_ua"] = max(results[f"{name}_current_ua"] for name in POWER_DOWN)
    results["pd_logic_current_ua"] = abs(average("i(vprobe_logic)", "pd_high")) * 1e6
    results["startup_current_ua"] = max(abs(average("i(vprobe_vdd)", name)) for name in SETTLED) * 1e6
    return results


def corner_value(header, name):
    value = None
    for line in corner_lines(header):
        for word in line.split()[1:]:
            if word.startswith(f"{name}="):
                value = float(word.split("=", 1)[1])
    if value is None:
        raise MeasurementError(f"the corner header sets no {name}")
    return value


# solver settings, the deck's own first: a run whose step collapses (the bias start at ss_cold, the tank clamp as
# vdd_lv rises at ff_cold) is run again with the next, and the run fails only when every one has failed
SETTINGS = [
    None,
    (".options method=gear klu rshunt=1e12", "2n"),
    (".options method=gear reltol=1e-4 klu rshunt=1e12", "0.5n"),
    (".options method=gear reltol=1e-4 sparse rshunt=1e12", "0.5n"),
]


def with_setting(deck, setting):
    """The configured deck with another options line and step limit, or as it is for None."""
    if setting is None:
        return
    options, step = setting
    lines = deck.read_text().splitlines()
    found = [index for index, line in enumerate(lines) if line.startswith(".options ")]
    runs = [index for index, line in enumerate(lines) if line.strip().startswith("tran ")]
    if len(found) != 1 or len(runs) != 1:
        raise MeasurementError(f"{deck} holds {len(found)} options lines and {len(runs)} tran lines, not one each")
    lines[found[0]] = options
    words = lines[runs[0]].split()
    if len(words) != 5:
        raise MeasurementError(f"{deck}: the tran line '{lines[runs[0]].strip()}' has no step limit")
    lines[runs[0]] = " ".join(words[:4] + [step])
    deck.write_text("\n".join(lines) + "\n")


def run_with_settings(make_deck, outputs, settings, label):
    """Runs make_deck()'s deck with each setting in turn until one runs through; the deck that ran."""
    failures = []
    for setting in settings:
        deck = make_deck()
        with_setting(deck, setting)
        try:
            run_ngspice(deck, outputs)
            break
        except MeasurementError as error:
            failures.append(str(error))
    else:
        raise MeasurementError(" | ".join(failures))
    if failures:
        print(f"{label} ran with setting {len(failures) + 1} after: {failures[-1]}", file=sys.stderr)
    return deck


def run_deck(source, folder, header, netlist, includes, saves):
    deck = run_with_settings(lambda: configured_deck(source, folder / source.stem, header, netlist, includes, saves),
                             [f"{source.stem}.raw"], SETTINGS, f"power_down: {source.stem}")
    waves = devices.read_raw(deck.parent / f"{source.stem}.raw")
    missing = [name for name in PROBES + [f"v({pin})" for pin in PINS] if name not in waves]
    if missing:
        raise MeasurementError(f"{source.stem} saved no {', '.join(missing)}")
    return waves


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    try:
        # the logic is synthesised afresh into the run folder, so the run follows the rtl as it stands
        logic = folder / "lna_ctrl.spice"
        result = subprocess.run([sys.executable, str(ROOT / "flow" / "logic_netlist.py"), str(logic)],
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise MeasurementError(result.stderr.strip() or "the logic netlist was not written")

        listed = listed_devices(DECKS, netlist)
        saves = [f"v({node})" for node in devices.saved_nodes(listed)]
        saves += [f"v({pin})" for pin in PINS if f"v({pin})" not in saves] + PROBES
        includes = [kit / STDCELL_SPICE, logic]
        with ThreadPoolExecutor(max_workers=len(DECKS)) as pool:
            futures = {deck.stem: pool.submit(run_deck, deck, folder, header, netlist, includes, saves)
                       for deck in DECKS}
            runs = {name: future.result() for name, future in futures.items()}

        results = figures(runs, corner_value(header, "vdd"), corner_value(header, "vdd_lv"))
        peaks = devices.largest([devices.device_peaks(listed, waves) for waves in runs.values()])
    except MeasurementError as error:
        print(f"power_down: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.4g}")
    for figure, peak in peaks.items():
        print(f"{figure} = {peak.value:.4f}")
    for peak in peaks.values():
        print(devices.describe(peak), file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
