"""Writes doc/datasheet.rst and doc/datasheet_*.png from a sign-off run and the sweeps; run by `make datasheet`."""
import argparse
import csv
import io
import json
import math
import os
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
from PIL import Image, PngImagePlugin  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasurementError, noise, sparam  # noqa: E402
from measure.post import BAND, WIDE  # noqa: E402
from measure.worst import worst  # noqa: E402

TYPICAL = "tt"
TONE_GHZ = 5.5
RANGES = {"high": "high gain", "low": "low gain"}
SHORT = {"high": "hg", "low": "lg"}
KINDS = ("compression", "two_tone", "transistors")
SOURCES = {"schematic": "schematic", "configured": "extracted", "layout": "extracted"}

# parameter, conditions, row of the specification, decimals
CHARACTERISTICS = [
    ("S21", "high gain, least over 5.15 to 5.85 GHz", "s21_hg", 2),
    ("S21", "low gain, least over 5.15 to 5.85 GHz", "s21_lg", 2),
    ("S11", "high gain, largest over 5.15 to 5.85 GHz", "s11_hg", 1),
    ("S11", "low gain, largest over 5.15 to 5.85 GHz", "s11_lg", 1),
    ("Rollett K", "high gain, least over 0.1 to 20 GHz", "k_hg", 2),
    (r"Rollett \|delta\|", "high gain, largest over 0.1 to 20 GHz", "delta_hg", 3),
    ("Rollett K", "low gain, least over 0.1 to 20 GHz", "k_lg", 2),
    (r"Rollett \|delta\|", "low gain, largest over 0.1 to 20 GHz", "delta_lg", 3),
    ("Noise figure", "high gain, 50 ohm source at 290 K, largest over 5.15 to 5.85 GHz", "nf_hg", 2),
    ("Q1 VCE, DC", "high gain, -22 dBm at 5.5 GHz", "vce_dc", 2),
    ("Q1 VCE, peak", "high gain, -22 dBm at 5.5 GHz", "vce_peak", 2),
    ("Power", "high gain, every supply and IREF", "power", 2),
    ("Input P1dB", "high gain, 5.5 GHz", "p1db_hg", 1),
    ("Input P1dB", "low gain, 5.5 GHz", "p1db_lg", 1),
    ("S21 of the model against transistors", "5.5 GHz, both ranges", "model_s21", 2),
    ("IIP3", "high gain, 5.5 GHz", "iip3_hg", 1),
    ("Power-down current", "PD high, or VDD up and VDD_LV absent; CLK running; VDD, VDD_LV and IREF", "pd_current", 2),
    ("Gain at READY against settled", "high gain, 5.5 GHz, after PD falls", "wake_gain", 5),
    ("PD falling to READY", "high gain, CLK at 40 MHz", "wake_time", 0),
    ("sg13_lv, any two terminals", "supply ramps in both orders and both power-down states", "ramp_lv_voltage", 2),
    ("sg13_hv, any two terminals", "same", "ramp_hv_voltage", 2),
    ("npn13G2 VCE", "same", "ramp_vce", 2),
    ("npn13G2 reverse VBE", "same", "ramp_vbe_reverse", 2),
    ("npn13G2 VCB", "same", "ramp_vcb", 2),
    ("sg13_lv, any two terminals", "+5 dBm at RFIN, 5.5 GHz, binding modes", "overdrive_lv_voltage", 2),
    ("sg13_hv, any two terminals", "same", "overdrive_hv_voltage", 2),
    ("npn13G2 VCE", "same", "overdrive_vce", 2),
    ("npn13G2 reverse VBE", "same", "overdrive_vbe_reverse", 2),
    ("npn13G2 VCB", "same", "overdrive_vcb", 2),
]

# benches of the gain-step calibration, which is not built yet; their rows are named as such
NOT_BUILT = {"calibration", "detector"}

# rows that are no electrical characteristic: modes has its own section, logic and flow judge the controller
OTHER_BENCHES = {"modes", "logic", "flow"}

MODES_FIGURES = ["gain_hg_db", "gain_lg_db", "gain_off_db", "ready_hg", "ready_lg", "ready_off", "v_tap_before_hg"]

CORNER_COLOURS = ["black", "tab:blue", "tab:cyan", "tab:red", "tab:orange"]


class DatasheetError(Exception):
    pass


@dataclass
class Value:
    row: str
    corner: str
    sample: int | None
    value: float
    unit: str
    netlist: str


@dataclass
class Line:
    parameter: str
    conditions: str
    unit: str
    minimum: str
    typical: str
    maximum: str
    mismatch: str
    limit: str
    bench: str
    source: str


@dataclass
class Characteristics:
    lines: list
    samples: int
    corners: list


# configuration

def load_config(path):
    config = read_config(path)
    for key in ("corner", "spec", "bench"):
        if not config.get(key):
            raise DatasheetError(f"{path}: no [[{key}]] entries")
    return config


def read_config(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such configuration")
    with open(path, "rb") as stream:
        config = tomllib.load(stream)

    merged = {}
    includes = config.pop("include", [])
    for part in [read_config(ROOT / name) for name in ([includes] if isinstance(includes, str) else includes)]:
        for key, value in part.items():
            merged[key] = merged.get(key, []) + value if isinstance(value, list) else value
    for key, value in config.items():
        merged[key] = merged.get(key, []) + value if isinstance(value, list) else value
    return merged


def corner_names(config):
    names = [corner["name"] for corner in config["corner"]]
    if TYPICAL not in names:
        raise DatasheetError(f"the configuration has no corner {TYPICAL}")
    return names


def spec_rows(config):
    return {row["name"]: row for row in config["spec"]}


def noise_source(config):
    """Source resistance and noiseless flag of the noise_hg bench, as its post command states them."""
    post = next((bench.get("post", "") for bench in config["bench"] if bench["name"] == "noise_hg"), None)
    if post is None:
        raise DatasheetError("the configuration has no bench noise_hg")
    found = re.search(r"--source-ohms\s+(\S+)", post)
    if not found:
        raise DatasheetError(f"noise_hg's post command gives no --source-ohms: {post!r}")
    return float(found.group(1)), "--noiseless-source" in post


# run folders

class SignoffRun:
    """The folder of `signoff run CONFIG`: spec/values.csv and spec/BENCH/CORNER."""

    def __init__(self, folder, config_path):
        self.folder = Path(folder)
        self.config_path = config_path
        if not (self.folder / "spec").is_dir():
            raise DatasheetError(f"{self.folder}: no spec folder; run signoff run {config_path} first")

    def values_files(self):
        return [self.folder / "spec" / "values.csv"]

    def run_folder(self, bench, corner):
        folder = self.folder / "spec" / bench / corner
        if not folder.is_dir():
            raise DatasheetError(f"{folder}: no run of {bench} at {corner}")
        return folder

    def command(self, bench):
        return f"signoff run {self.config_path}"


class SimRuns:
    """Folders of `signoff sim CONFIG BENCH ...`: NAME.sim.BENCH+BENCH/ with spec/values.csv and spec/BENCH/CORNER."""

    def __init__(self, folder, config_path):
        self.folder = Path(folder)
        self.config_path = config_path
        self.name = Path(config_path).stem
        self.sims = sorted(path for path in self.folder.glob(f"{self.name}.sim.*") if path.is_dir())
        if not self.sims:
            raise DatasheetError(f"{self.folder}: no {self.name}.sim.* folders; run signoff sim {config_path} first")

    def values_files(self):
        return [sim / "spec" / "values.csv" for sim in self.sims if (sim / "spec" / "values.csv").is_file()]

    def holder(self, bench):
        holders = [sim for sim in self.sims if (sim / "spec" / bench).is_dir()]
        if not holders:
            raise DatasheetError(f"{self.folder}: no {self.name}.sim.* folder holds runs of {bench}")
        if len(holders) > 1:
            raise DatasheetError(f"runs of {bench} are in {holders[0].name} and {holders[1].name}; keep one")
        return holders[0]

    def run_folder(self, bench, corner):
        folder = self.holder(bench) / "spec" / bench / corner
        if not folder.is_dir():
            raise DatasheetError(f"{folder}: no run of {bench} at {corner}")
        return folder

    def command(self, bench):
        benches = self.holder(bench).name.split(".sim.", 1)[1].replace("+", " ")
        return f"signoff sim {self.config_path} {benches}"


# values.csv

def parse_where(text, corners):
    words = text.split()
    if not words or words[0] not in corners:
        raise DatasheetError(f"where {text!r} names no corner of the configuration")
    if len(words) >= 3 and words[1] == "sample":
        try:
            return words[0], int(words[2])
        except ValueError:
            raise DatasheetError(f"where {text!r} has no sample number") from None
    return words[0], None


def read_values(paths, corners):
    if not paths:
        raise DatasheetError("no values.csv to read")
    values = {}
    seen = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise DatasheetError(f"{path}: no such file")
        with open(path, newline="") as stream:
            reader = csv.DictReader(stream)
            if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
                raise DatasheetError(f"{path}: columns {reader.fieldnames}, expected row,where,value,unit,netlist")
            for line_number, entry in enumerate(reader, start=2):
                try:
                    value = float(entry["value"])
                except (TypeError, ValueError):
                    raise DatasheetError(f"{path}:{line_number}: value {entry['value']!r} is not a number") from None
                if not math.isfinite(value):
                    raise DatasheetError(f"{path}:{line_number}: value {entry['value']!r} is not finite")
                key = (entry["row"], entry["where"])
                if key in seen:
                    raise DatasheetError(f"{path}:{line_number}: {entry['row']} at {entry['where']} is given again, "
                                         f"first in {seen[key]}")
                seen[key] = path
                corner, sample = parse_where(entry["where"], corners)
                values.setdefault(entry["row"], []).append(
                    Value(entry["row"], corner, sample, value, entry["unit"], entry["netlist"]))
    return values


# the figures

def worst_against(values, low=None, high=None):
    """The value nearest its limit or farthest past it: the least for a lower limit, the largest for an upper one."""
    values = np.asarray(values, dtype=float)
    if low is None and high is None:
        raise DatasheetError("a row without a limit has no worst value")
    if high is None:
        return worst(values, "least")
    if low is None:
        return worst(values, "largest")
    margins = np.minimum(values - low, high - values)
    return float(values[int(np.argmin(margins))])


def over_corners(values, corners, low=None, high=None):
    """Least, typical and greatest of one row over the corners, the worst value where a corner has several."""
    by_corner = {}
    for value in values:
        if value.sample is None:
            by_corner.setdefault(value.corner, []).append(value.value)
    missing = [corner for corner in corners if corner not in by_corner]
    if missing:
        raise DatasheetError(f"no value at {', '.join(missing)}")
    figures = [worst_against(by_corner[corner], low, high) for corner in corners]
    return min(figures), figures[corners.index(TYPICAL)] if TYPICAL in corners else None, max(figures)


def mismatch_worst(row, values):
    """Worst of a mismatch row's samples at its corners, and how many there were."""
    corners = row.get("corners", [TYPICAL])
    drawn = [value.value for value in values if value.sample is not None and value.corner in corners]
    if len(drawn) < row["samples"]:
        raise DatasheetError(f"row {row['name']}: {len(drawn)} samples at {', '.join(corners)} in values.csv, "
                             f"the specification asks {row['samples']}")
    return worst_against(drawn, row.get("min"), row.get("max")), len(drawn)


def source_of(row, values):
    if row["figure"].startswith("model."):
        return "model"
    netlists = {value.netlist for value in values}
    if len(netlists) != 1 or next(iter(netlists)) not in SOURCES:
        raise DatasheetError(f"row {row['name']}: netlist column {sorted(netlists)} is not one of {sorted(SOURCES)}")
    return SOURCES[netlists.pop()]


def number(value, decimals):
    if value is None:
        return ""
    if math.isinf(value):
        return "infinite" if value > 0 else "minus infinite"
    text = f"{value:.{decimals}f}"
    return f"{0:.{decimals}f}" if float(text) == 0 else text


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if high is None:
        return f"at least {low:g}"
    return f"at most {high:g}"


def characteristics(config, values):
    corners = corner_names(config)
    rows = spec_rows(config)
    placed = set()
    lines = []
    samples = set()

    for parameter, conditions, name, decimals in CHARACTERISTICS:
        row = rows.get(name)
        if row is None:
            raise DatasheetError(f"the specification has no row {name}")
        placed.add(name)
        row_corners = row.get("corners", corners)
        if not values.get(name):
            raise DatasheetError(f"row {name}: no values in values.csv")
        low, high = row.get("min"), row.get("max")
        try:
            least, typical, greatest = over_corners(values[name], row_corners, low, high)
        except (DatasheetError, MeasurementError) as error:
            raise DatasheetError(f"row {name}: {error}") from None
        if row_corners == [TYPICAL]:
            least = greatest = None
            conditions += f", {TYPICAL} only"
        for key, setting in row.get("at", {}).items():
            conditions += f", {key.upper()} = {setting} V" if key == "vdd" else f", {key} = {setting}"

        limit = limit_text(row)
        if row.get("stretch"):
            limit += " (stretch)"

        mismatch = ""
        for other in config["spec"]:
            if other["name"] == name or other["figure"] != row["figure"]:
                continue
            if other.get("samples"):
                figure, count = mismatch_worst(other, values.get(other["name"], []))
                mismatch = number(figure, decimals)
                samples.add(count)
            elif other.get("stretch"):
                where = ", ".join(other.get("corners", corners))
                limit += f", {limit_text(other)} at {where} (stretch)"
            else:
                continue
            placed.add(other["name"])

        bench = row["figure"].split(".")[0]
        source = source_of(row, values[name])
        lines.append(Line(parameter, conditions, row.get("unit", ""), number(least, decimals),
                          number(typical, decimals), number(greatest, decimals), mismatch, limit, bench,
                          source if source == bench else f"{bench}, {source}"))

    unplaced = [name for name, row in rows.items()
                if name not in placed and row["figure"].split(".")[0] not in OTHER_BENCHES | NOT_BUILT]
    if unplaced:
        raise DatasheetError(f"rows {', '.join(unplaced)} of the specification have no line in the datasheet")
    if len(samples) > 1:
        raise DatasheetError(f"mismatch rows have unequal sample counts {sorted(samples)}")
    return Characteristics(lines, samples.pop() if samples else 0, corners)


def model_figures(runs, corners):
    table = []
    names = [f"{figure}_{short}_db" for short in SHORT.values()
             for figure in ("s21_transistors", "s21_model", "nf_transistors", "nf_model")]
    for corner in corners:
        log = runs.run_folder("model", corner) / "command.log"
        figures = read_printed(log)
        missing = [name for name in names if name not in figures]
        if missing:
            raise DatasheetError(f"{log}: no {', '.join(missing)}")
        table.append((corner, figures))
    return table


def modes_figures(runs, corners, values):
    table = []
    modes_ok = {value.corner: value.value for value in values.get("function", []) if value.sample is None}
    for corner in corners:
        log = runs.run_folder("modes", corner) / "post.log"
        figures = read_printed(log)
        missing = [name for name in MODES_FIGURES if name not in figures]
        if missing:
            raise DatasheetError(f"{log}: no {', '.join(missing)}")
        if corner not in modes_ok:
            raise DatasheetError(f"row function: no value at {corner}")
        table.append((corner, figures, modes_ok[corner]))
    return table


def read_printed(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        found = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if found:
            try:
                figures[found.group(1)] = float(found.group(2))
            except ValueError:
                raise DatasheetError(f"{path}: {line.strip()!r} is not a number") from None
    return figures


# sweeps

def read_table(path, columns):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file; run make sweeps first")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames != columns:
            raise DatasheetError(f"{path}: columns {reader.fieldnames}, expected {','.join(columns)}")
        entries = list(reader)
    if not entries:
        raise DatasheetError(f"{path}: the file holds no data")
    return path, entries


def as_number(path, line_number, entry, column, empty=False):
    text = entry[column].strip()
    if empty and text == "":
        return None
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{path}:{line_number}: {column} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{path}:{line_number}: {column} {text!r} is not finite")
    return value


def read_sweeps(folder, corners):
    path, entries = read_table(Path(folder) / "model_sweeps.csv",
                               ["corner", "range", "frequency_ghz", "kind", "input_dbm", "output_dbm", "third_dbm"])
    curves = {}
    for line_number, entry in enumerate(entries, start=2):
        check_key(path, line_number, entry, corners)
        kind = entry["kind"]
        if kind not in KINDS:
            raise DatasheetError(f"{path}:{line_number}: kind {kind!r} is not one of {', '.join(KINDS)}")
        point = [as_number(path, line_number, entry, "input_dbm"), as_number(path, line_number, entry, "output_dbm"),
                 as_number(path, line_number, entry, "third_dbm", empty=kind != "two_tone")]
        if kind != "two_tone":
            point[2] = math.nan
        key = (kind, entry["corner"], entry["range"], as_number(path, line_number, entry, "frequency_ghz"))
        curves.setdefault(key, []).append(point)

    sweeps = {}
    for key, points in curves.items():
        points = np.array(sorted(points))
        if len(points) < 3 or np.any(np.diff(points[:, 0]) <= 0):
            raise DatasheetError(f"{path}: the {key[0]} sweep at {key[1]}, {key[2]}, {key[3]:g} GHz "
                                 f"needs three or more distinct input levels")
        sweeps[key] = points

    for kind in ("compression", "two_tone"):
        for corner in corners:
            for name in RANGES:
                if not any(key[:3] == (kind, corner, name) and near_tone(key[3]) for key in sweeps):
                    raise DatasheetError(f"{path}: no {kind} sweep at {corner}, {name}, {TONE_GHZ:g} GHz")
    if not any(key[0] == "transistors" for key in sweeps):
        raise DatasheetError(f"{path}: no transistor points to set beside the model")
    return sweeps


def read_summary(folder, corners):
    return read_summary_file(Path(folder) / "summary.csv", corners)


def read_summary_file(path, corners):
    path, entries = read_table(path, ["corner", "range", "frequency_ghz", "p1db_dbm", "iip3_dbm", "source"])
    summary = {}
    for line_number, entry in enumerate(entries, start=2):
        check_key(path, line_number, entry, corners)
        if entry["source"] not in ("model", "transistors"):
            raise DatasheetError(f"{path}:{line_number}: source {entry['source']!r} is neither model nor transistors")
        key = (entry["source"], entry["range"], as_number(path, line_number, entry, "frequency_ghz"), entry["corner"])
        if key in summary:
            raise DatasheetError(f"{path}:{line_number}: {', '.join(map(str, key))} is given again")
        # transistors may not reach 1 dB of compression within their levels
        summary[key] = (as_number(path, line_number, entry, "p1db_dbm", empty=entry["source"] == "transistors"),
                        as_number(path, line_number, entry, "iip3_dbm", empty=True))

    groups = {key[:3] for key in summary if key[0] == "model"}
    for group in groups:
        missing = [corner for corner in corners if group + (corner,) not in summary]
        if missing:
            raise DatasheetError(f"{path}: model rows at {group[1]}, {group[2]:g} GHz lack {', '.join(missing)}")
    for name in RANGES:
        if not any(key[1] == name and near_tone(key[2]) for key in groups):
            raise DatasheetError(f"{path}: no model rows at {name}, {TONE_GHZ:g} GHz")
    for corner in corners:
        for name in RANGES:
            if at_tone(summary, "model", name, corner)[1] is None:
                raise DatasheetError(f"{path}: no model IIP3 at {corner}, {name}, {TONE_GHZ:g} GHz")
    if not any(key[0] == "transistors" for key in summary):
        raise DatasheetError(f"{path}: no transistor rows to set beside the model")
    return summary


def check_key(path, line_number, entry, corners):
    if entry["corner"] not in corners:
        raise DatasheetError(f"{path}:{line_number}: corner {entry['corner']!r} is not in the configuration")
    if entry["range"] not in RANGES:
        raise DatasheetError(f"{path}:{line_number}: range {entry['range']!r} is neither high nor low")


def near_tone(frequency_ghz):
    return abs(frequency_ghz - TONE_GHZ) < 1e-6


def at_tone(summary, source, name, corner):
    for (given, given_name, frequency, given_corner), figures in summary.items():
        if (given, given_name, given_corner) == (source, name, corner) and near_tone(frequency):
            return figures
    return None, None


# curves

def save(figure, path, note):
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    plt.close(figure)

    # a 64-colour palette keeps each curve under 100 kB
    image = Image.open(buffer).convert("RGB").quantize(colors=64)
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", "doc/datasheet.py")
    info.add_text("Comment", note)
    image.save(path, pnginfo=info, optimize=True)
    if path.stat().st_size > 100_000:
        raise DatasheetError(f"{path} is {path.stat().st_size} bytes, more than 100 kB")


def sparam_curves(runs, corners, bench, mode, path, note):
    figure, (wide_axes, band_axes) = plt.subplots(1, 2, figsize=(8, 5), gridspec_kw={"width_ratios": [3, 2]})
    styles = (("S21", (1, 0), "-"), ("S11", (0, 0), "--"), ("S22", (1, 1), ":"))
    for colour, corner in zip(CORNER_COLOURS, corners):
        folder = runs.run_folder(bench, corner)
        for axes, name in ((wide_axes, "wide.s2p"), (band_axes, "band.s2p")):
            network = sparam.read_touchstone(folder / name)
            for label, (row, column), style in styles:
                axes.plot(network.f / 1e9, sparam.magnitude_db(network.s[:, row, column]), style, color=colour,
                          linewidth=1)
    wide_axes.set_xscale("log")
    wide_axes.set_xlim(WIDE[0] / 1e9, WIDE[1] / 1e9)
    wide_axes.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="grey", alpha=0.15)
    band_axes.set_xlim(BAND[0] / 1e9, BAND[1] / 1e9)
    for axes in (wide_axes, band_axes):
        axes.set_xlabel("frequency (GHz)")
        axes.grid(True, alpha=0.3)
    wide_axes.set_ylabel("dB")
    wide_axes.set_title(f"{mode}, 0.1 to 20 GHz", fontsize=9)
    band_axes.set_title(f"{mode}, 5.15 to 5.85 GHz", fontsize=9)
    corner_lines = [Line2D([], [], color=colour, linewidth=1) for colour in CORNER_COLOURS[:len(corners)]]
    style_lines = [Line2D([], [], color="grey", linestyle=style, linewidth=1) for _, _, style in styles]
    wide_axes.legend(corner_lines + style_lines, [*corners, *(label for label, _, _ in styles)], fontsize=7,
                     ncol=2, loc="lower left")
    figure.tight_layout()
    save(figure, path, note)


def noise_curves(runs, corners, source_ohms, noiseless_source, path, note):
    figure, axes = plt.subplots(figsize=(8, 5))
    for colour, corner in zip(CORNER_COLOURS, corners):
        frequency, density = noise.read_noise(runs.run_folder("noise_hg", corner) / "noise.txt")
        sparam.check_coverage(frequency, *BAND)
        axes.plot(frequency / 1e9, noise.noise_figure_db(density, source_ohms, noiseless_source), "o-",
                  color=colour, markersize=3, label=corner)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("noise figure (dB)")
    axes.set_ylim(bottom=0)
    axes.set_title("high gain, 50 ohm source at 290 K", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    save(figure, path, note)


def linearity_curves(sweeps, summary, corners, path, note):
    figure, (compression_axes, tone_axes) = plt.subplots(1, 2, figsize=(8, 5))
    for colour, corner in zip(CORNER_COLOURS, corners):
        for name, style in (("high", "-"), ("low", "--")):
            points = tone_sweep(sweeps, "compression", corner, name)
            gain = points[:, 1] - points[:, 0]
            compression_axes.plot(points[:, 0], gain[0] - gain, style, color=colour, linewidth=1)
            p1db, _ = at_tone(summary, "model", name, corner)
            compression_axes.plot(p1db, 1.0, "o", color=colour, markersize=4)

        points = tone_sweep(sweeps, "two_tone", corner, "high")
        tone_axes.plot(points[:, 0], points[:, 1], "-", color=colour, linewidth=1)
        tone_axes.plot(points[:, 0], points[:, 2], "--", color=colour, linewidth=1)
        _, iip3 = at_tone(summary, "model", "high", corner)
        intercept = iip3 + points[0, 1] - points[0, 0]
        for column in (1, 2):
            tone_axes.plot([points[-1, 0], iip3], [points[-1, column], intercept], ":", color=colour, linewidth=0.8)
        tone_axes.plot(iip3, intercept, "o", color=colour, markersize=4)

    markers = {"high": "x", "low": "+"}
    for (kind, corner, name, frequency), points in sweeps.items():
        if kind == "transistors" and near_tone(frequency):
            gain = points[:, 1] - points[:, 0]
            compression_axes.plot(points[:, 0], gain[0] - gain, markers[name], linestyle="none",
                                  color=CORNER_COLOURS[corners.index(corner)], markersize=8, markeredgewidth=1.5)
    compression_axes.axhline(1.0, color="grey", linewidth=0.5)
    compression_axes.set_ylim(-0.2, 3)
    compression_axes.set_xlabel("input power (dBm)")
    compression_axes.set_ylabel("gain compression (dB)")
    compression_axes.set_title("compression at 5.5 GHz, model and transistors", fontsize=9)
    corner_lines = [Line2D([], [], color=colour, linewidth=1) for colour in CORNER_COLOURS[:len(corners)]]
    compression_axes.legend(
        corner_lines + [Line2D([], [], color="grey", linewidth=1), Line2D([], [], color="grey", linestyle="--"),
                        Line2D([], [], color="grey", marker="x", linestyle="none"),
                        Line2D([], [], color="grey", marker="+", linestyle="none")],
        [*corners, "high gain, model", "low gain, model", "high gain, transistors", "low gain, transistors"],
        fontsize=7, loc="upper left")
    tone_axes.set_xlabel("input power per tone (dBm)")
    tone_axes.set_ylabel("output power (dBm)")
    tone_axes.set_title("two tones near 5.5 GHz, high gain, model", fontsize=9)
    tone_axes.legend(corner_lines + [Line2D([], [], color="grey"), Line2D([], [], color="grey", linestyle="--")],
                     [*corners, "each tone", "third order"], fontsize=7, loc="upper left")
    for axes in (compression_axes, tone_axes):
        axes.grid(True, alpha=0.3)
    figure.tight_layout()
    save(figure, path, note)


def tone_sweep(sweeps, kind, corner, name):
    for key, points in sweeps.items():
        if key[:3] == (kind, corner, name) and near_tone(key[3]):
            return points
    raise DatasheetError(f"no {kind} sweep at {corner}, {name}, {TONE_GHZ:g} GHz")


# text

def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header, *rows]:
        for index, cell in enumerate(row):
            lines.append(f"{'   * -' if index == 0 else '     -'} {cell}".rstrip())
    return "\n".join(lines)


def readme_parts(path):
    """The block diagram and the two tables under Ports, as the README gives them."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    text = path.read_text()

    diagram = re.search(r"^```\n(.*?)^```", text, re.M | re.S)
    if not diagram:
        raise DatasheetError(f"{path}: no block diagram")
    ports = re.search(r"^## Ports\n(.*?)(?=^## )", text, re.M | re.S)
    if not ports:
        raise DatasheetError(f"{path}: no Ports section")

    tables = []
    current = []
    for line in ports.group(1).splitlines():
        if line.startswith("|"):
            current.append(line)
        elif current:
            tables.append(current)
            current = []
    if current:
        tables.append(current)
    if len(tables) < 2:
        raise DatasheetError(f"{path}: the Ports section holds {len(tables)} tables, expected the pins and the modes")
    return diagram.group(1).rstrip("\n"), [markdown_table(table) for table in tables[:2]]


def markdown_table(lines):
    rows = []
    for line in lines:
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
        if all(re.fullmatch(r":?-+:?", cell) for cell in cells):
            continue
        rows.append([re.sub(r"`([^`]+)`", r"``\1``", cell) for cell in cells])
    return rows[0], rows[1:]


def heading(text, underline):
    return f"{text}\n{underline * len(text)}"


def corners_table(config):
    rows = []
    for corner in config["corner"]:
        params = corner.get("params", {})
        models = ", ".join(f"{key} {corner[key]}" for key in ("res", "cap", "hbt") if key in corner) or "typical"
        rows.append([corner["name"], corner["process"], f"{corner['vdd']:g}",
                     f"{params['vdd_lv']:g}" if "vdd_lv" in params else "", f"{corner['temp']:g}", models])
    return list_table(["Corner", "MOS process", "VDD (V)", "VDD_LV (V)", "Temperature (C)", "Passives and HBT"],
                      rows)


OVERDRIVE_CLASSES = {"lv_max_v": "sg13_lv, any two terminals", "hv_max_v": "sg13_hv, any two terminals",
                     "vce_max_v": "npn13G2 VCE", "vbe_reverse_max_v": "npn13G2 reverse VBE",
                     "vcb_max_v": "npn13G2 VCB"}


def overdrive_maxima(path, corners):
    """Per device class, the largest voltage of make overdrive's record over every mode and corner."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file; run make overdrive first")
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    largest = {}
    seen = set()
    for row in rows:
        try:
            figure, value, limit = row["figure"], float(row["value_v"]), float(row["limit_v"])
            seen.add((row["corner"], row["mode"]))
        except (KeyError, ValueError, TypeError):
            raise DatasheetError(f"{path}: an unreadable row {row}") from None
        if figure not in OVERDRIVE_CLASSES:
            raise DatasheetError(f"{path}: unknown figure {figure}")
        if figure not in largest or value > largest[figure][0]:
            largest[figure] = (value, limit, row["corner"], row["mode"], row["device"].split(".")[-1],
                               row["terminals"])
    missing = [corner for corner in corners if not any(key[0] == corner for key in seen)]
    if missing or set(largest) != set(OVERDRIVE_CLASSES):
        raise DatasheetError(f"{path} lacks corners {missing} or device classes")
    modes = sorted({mode for _, mode in seen})
    return [[OVERDRIVE_CLASSES[figure], number(limit, 2), number(value, 2), f"{corner}, {mode.replace('_', ' ')}",
             f"{device} {terminals}", "over" if value > limit else "within"]
            for figure, (value, limit, corner, mode, device, terminals) in largest.items()], modes


def write_datasheet(out, context):
    sheet = context["sheet"]
    config = context["config"]
    run = context["run"]
    runs = context["runs"]
    diagram, (pins, modes) = context["readme"]
    layout = os.path.relpath(ROOT / "doc" / "layout.png", out)

    benches = sorted({line.bench for line in sheet.lines} | {"modes"}, key=bench_order(config))
    run_rows = [[bench, f"``{runs.command(bench)}``", run] for bench in benches]

    table_rows = [[line.parameter, line.conditions, line.minimum, line.typical, line.maximum, line.mismatch,
                   line.limit, line.unit, line.source] for line in sheet.lines]

    linearity = []
    summary = context["summary"]
    for source, name, frequency in sorted({key[:3] for key in summary}, key=lambda key: (key[1], key[2], key[0])):
        for column, label in ((0, "input P1dB"), (1, "IIP3")):
            given = [summary.get((source, name, frequency, corner)) for corner in sheet.corners]
            if column == 1 and all(figures is None or figures[1] is None for figures in given):
                continue
            cells = ["" if figures is None else "not reached" if figures[column] is None else number(figures[column], 1)
                     for figures in given]
            linearity.append([f"{RANGES[name]}, {frequency:g} GHz", label, source, *cells])

    comparison = []
    for corner, figures in context["model"]:
        for name, short in SHORT.items():
            comparison.append([corner, RANGES[name], *[number(figures[f"{figure}_{short}_db"], 2) for figure in
                               ("s21_transistors", "s21_model", "nf_transistors", "nf_model")]])

    modes_rows = []
    for corner, figures, modes_ok in context["modes"]:
        ready = "yes" if all(figures[f"ready_{mode}"] == 1 for mode in ("hg", "lg", "off")) else "no"
        modes_rows.append([corner, number(figures["gain_hg_db"], 1), number(figures["gain_lg_db"], 1),
                           number(figures["gain_off_db"], 0), ready, number(1e3 * figures["v_tap_before_hg"], 1),
                           f"{modes_ok:g} of 3"])

    caption = context["caption"]
    text = f"""\
.. generated by doc/datasheet.py (make datasheet) from {context['inputs']}, run {run}.
   Edit the generator, not this file.

{heading("5 GHz receive LNA on IHP SG13G2", "=")}

The LNA is the receive low-noise amplifier of a camera SoC that streams video over 5 GHz Wi-Fi, delivered as
hard IP on IHP SG13G2 for 5.15 to 5.85 GHz. Its high-gain range is an npn13G2 cascode with two stacked
sg13_hv common-gate devices and a tapped LC tank. Its low-gain range bypasses the core through a switched rppd
attenuator. The controller lna_ctrl turns the asynchronous EN, GAIN_SEL and PD pins into the core and bypass
controls, stops CLK at its input while PD is high, and reports the settled mode on READY.

Q1 is matched for noise by the optimum-current-density method. The collector current is set near the density
of least NFmin (4 mA for 32 emitters), the emitter count then sets the real part of the optimum source
impedance, and 0.15 pF across base and emitter brings it near 50 ohm. The power match set by Lb and Le then
lies close to the noise match (sizing.rst). The core lna_core is drawn with the kit's PCells, and the coils Lb,
Le and Lt lie outside it.

::

{indent(diagram)}

{heading("Ports", "-")}

{list_table(*pins)}

{heading("Modes", "-")}

{list_table(*modes)}

READY refers to the mode that the controller has accepted, not to the pins. It falls on every accepted change
and rises a fixed number of clocks after the new control, in every mode. Reset holds the off mode with READY
low.

{list_table(["Event", "CLK edges", "Time at 40 MHz"], [
        ["READY falls after a write to EN or GAIN_SEL", "at most 5 (4 when both pins meet setup at the first edge)",
         "at most 125 ns"],
        ["READY rises after the new CORE_ON and BYP_ON", "8", "200 ns"],
        ["READY rises after PD falls, high or low gain selected",
         "16th edge, or the 17th when PD falls just before an edge", "375 to 400 ns"],
        ["READY rises after PD falls, off selected", "14th edge, or the 15th", "325 to 350 ns"],
        ["READY rises after RST_N is released with PD low, high or low gain selected", "13th edge",
         "300 to 325 ns"],
    ])}

PD acts at once: it opens every series switch, turns the bias and its VDD-domain enables off, opens S_ref in
the IREF path, stops CLK at the IP's input and holds every flop in reset. When PD falls, S_ref closes at once,
the controller waits a fixed count for the bias to settle from 0 V and then accepts the pins as after reset.
Whichever of PD and RST_N is released last sets the count.

READY must be ignored for 5 clocks after a write. The modes bench writes high gain, low gain and off in turn
under lna_ctrl and reads a 5.5 GHz tone over 20 ns after READY rises in each mode. The tap voltage is read just
before S_hg first closes.

{list_table(["Corner", "High gain (dB)", "Low gain (dB)", "Off (dB)", "READY high in each window",
             "Tap before S_hg closes (mV)", "Modes in their windows"], modes_rows)}

{heading("Electrical characteristics", "-")}

{wrap(f"Minimum and maximum are taken over the corners below, and the typical figure is the one at {TYPICAL}. "
       f"Each corner's figure is the worst over the band or range that the conditions give. The mismatch column "
       f"gives the worst of {sheet.samples} fixed-seed samples of the bias-mirror mismatch at {TYPICAL}. "
       f"{netlists(sheet)}")}

{corners_table(config)}

{list_table(["Parameter", "Conditions", "Min", "Typ", "Max", "Mismatch", "Limit", "Unit", "Bench, netlist"],
            table_rows, widths=[14, 26, 7, 7, 7, 8, 13, 5, 13])}

The figures come from these runs:

{list_table(["Bench", "Command", "Run"], run_rows)}

The linearity sweeps of ``make sweeps`` (run {run}) give the input P1dB and IIP3 of the model at every corner,
and the input P1dB of the transistors where a row is given.

{list_table(["Range", "Figure (dBm)", "Source", *sheet.corners], linearity)}

The model bench fits the Verilog-A model of each range to the transistor runs at the same corner and compares
the two at 5.5 GHz (``{runs.command("model")}``, run {run}).

{list_table(["Corner", "Range", "S21, transistors (dB)", "S21, model (dB)", "NF, transistors (dB)",
             "NF, model (dB)"], comparison)}

{heading("Absolute maximum ratings", "-")}

{wrap("RFIN takes +5 dBm available from 50 ohm at 5.5 GHz (1.125 V open-circuit) in the modes "
       + ", ".join(mode.replace("_", " ") for mode in context["overdrive"][1])
       + f" at every corner. The table gives the largest voltage of each device class over those modes and corners "
         f"on the extracted core, read over 30 to 35 ns of the tone, from make overdrive (run {context['overdrive_run']}). Where a "
         "class is over its limit the rating is not met, and signoff/pending lists it.")}

{list_table(["Device class", "Limit (V)", "Largest (V)", "Corner, mode", "Device, terminals", "Against the limit"],
            context["overdrive"][0])}

{heading("Curves", "-")}

.. image:: datasheet_sparam_hg.png

{wrap(caption['sparam_hg'])}

.. image:: datasheet_sparam_lg.png

{wrap(caption['sparam_lg'])}

.. image:: datasheet_nf.png

{wrap(caption['nf'])}

.. image:: datasheet_linearity.png

{wrap(caption['linearity'])}

{heading("Layout", "-")}

.. image:: {layout}

The image shows lna_core as drawn (``make layout-png``). ``signoff run signoff/lna_core.toml`` checks its DRC,
LVS and extraction, and gives its area as {context['area_um2']:,.0f} um2 (run {run}).
"""
    (out / "datasheet.rst").write_text(text)


def netlists(sheet):
    sources = {line.source.split(", ")[-1] for line in sheet.lines}
    words = {
        "extracted": "Rows on the extracted core run lna_core as extracted from its layout with its wiring "
                     "capacitance, placed in lna with its coils.",
        "schematic": "Rows on the schematic run the cells' schematics without wire loads.",
        "model": "Rows on the model come from the Verilog-A model fitted at the same corner.",
    }
    return " ".join(words[source] for source in words if source in sources)


def source_of_bench(sheet, bench):
    sources = {line.source.split(", ")[-1] for line in sheet.lines if line.bench == bench}
    if len(sources) != 1:
        raise DatasheetError(f"bench {bench} has rows on {', '.join(sorted(sources)) or 'no netlist'}")
    return {"extracted": "extracted core", "schematic": "schematic", "model": "model"}[sources.pop()]


def wrap(text):
    return textwrap.fill(text, width=110, break_on_hyphens=False, break_long_words=False)


def indent(text):
    return "\n".join(f"   {line}" if line else "" for line in text.splitlines())


def bench_order(config):
    order = [bench["name"] for bench in config["bench"]] + ["model"]
    return lambda name: order.index(name) if name in order else len(order)


def core_area(path):
    """Area of the drawn core in um2 from the report of its analog configuration."""
    try:
        figures = json.loads(Path(path).read_text())["figures"]
        area = float(figures["lna_core.area_um2"])
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}; run signoff run signoff/lna_core.toml") from None
    except (ValueError, KeyError, TypeError):
        raise DatasheetError(f"{path} gives no lna_core.area_um2") from None
    if not area > 0:
        raise DatasheetError(f"{path}: area {area} um2 is not positive")
    return area


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/datasheet.py", description="datasheet from a signoff run and the sweeps")
    parser.add_argument("--run", required=True, help="label of the run, such as its commit")
    parser.add_argument("--config", default="signoff/lna.toml", help="sign-off configuration")
    runs_given = parser.add_mutually_exclusive_group()
    runs_given.add_argument("--signoff", type=Path, help="folder of signoff run (default build/signoff/lna)")
    runs_given.add_argument("--sims", type=Path, help="folder holding signoff sim's folders, such as build/signoff")
    parser.add_argument("--sweeps", type=Path, default=Path("build/sweeps"), help="folder of make sweeps")
    parser.add_argument("--out", type=Path, default=Path("doc"), help="folder for datasheet.rst and the curves")
    parser.add_argument("--overdrive", type=Path, default=Path("build/overdrive/extracted.csv"),
                        help="record of make overdrive")
    parser.add_argument("--overdrive-run", help="label of the make overdrive run, where it is not --run")
    parser.add_argument("--core-report", type=Path, default=Path("build/signoff/lna_core/report.json"),
                        help="report of signoff run signoff/lna_core.toml")
    arguments = parser.parse_args(argv)

    try:
        write(arguments)
    except (DatasheetError, MeasurementError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


def write(arguments):
    config = load_config(ROOT / arguments.config)
    corners = corner_names(config)
    if arguments.sims:
        runs = SimRuns(arguments.sims, arguments.config)
        inputs = f"{arguments.sims}/{Path(arguments.config).stem}.sim.*"
    else:
        runs = SignoffRun(arguments.signoff or Path("build/signoff") / Path(arguments.config).stem, arguments.config)
        inputs = str(runs.folder)
    inputs += f" and {arguments.sweeps}"

    # every input is read before anything is written
    values = read_values(runs.values_files(), corners)
    sheet = characteristics(config, values)
    modes = modes_figures(runs, corners, values)
    model = model_figures(runs, corners)
    sweeps = read_sweeps(arguments.sweeps, corners)
    summary = read_summary(arguments.sweeps, corners)
    readme = readme_parts(ROOT / "README.md")
    source_ohms, noiseless_source = noise_source(config)
    if not (ROOT / "doc" / "layout.png").is_file():
        raise DatasheetError("doc/layout.png is missing; run make layout-png")
    area_um2 = core_area(arguments.core_report)
    overdrive = overdrive_maxima(arguments.overdrive, corners)
    for bench in ("sparam_hg", "sparam_lg", "noise_hg"):
        for corner in corners:
            runs.run_folder(bench, corner)

    out = arguments.out
    out.mkdir(parents=True, exist_ok=True)
    generated = f"generated by doc/datasheet.py, run {arguments.run}"
    caption = {}
    for bench, mode in (("sparam_hg", "high gain"), ("sparam_lg", "low gain")):
        command = runs.command(bench)
        caption[bench] = (f"S21, S11 and S22 in {mode} at the five corners, {source_of_bench(sheet, bench)}, from "
                          f"band.s2p and wide.s2p of ``{command}`` (run {arguments.run}).")
        sparam_curves(runs, corners, bench, mode, out / f"datasheet_{bench}.png",
                      f"{generated}, {command}")
    caption["nf"] = (f"Noise figure in high gain at the five corners, {source_of_bench(sheet, 'noise_hg')}, "
                     f"from noise.txt of ``{runs.command('noise_hg')}`` (run {arguments.run}).")
    noise_curves(runs, corners, source_ohms, noiseless_source, out / "datasheet_nf.png",
                 f"{generated}, {runs.command('noise_hg')}")
    caption["linearity"] = (f"Gain compression and two-tone output at 5.5 GHz on the model at the five corners, "
                            f"with the model's P1dB and IIP3 as dots and the transistor points at {TYPICAL} as "
                            f"crosses (high gain) and plus signs (low gain), from ``make sweeps`` "
                            f"(run {arguments.run}).")
    linearity_curves(sweeps, summary, corners, out / "datasheet_linearity.png", f"{generated}, make sweeps")

    write_datasheet(out, {"sheet": sheet, "config": config, "run": arguments.run, "runs": runs, "readme": readme,
                          "summary": summary, "modes": modes, "model": model, "caption": caption, "inputs": inputs,
                          "area_um2": area_um2, "overdrive": overdrive,
                          "overdrive_run": arguments.overdrive_run or arguments.run})


if __name__ == "__main__":
    sys.exit(main())
