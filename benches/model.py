import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasurementError  # noqa: E402
from measure import model  # noqa: E402
from measure.noise import noise_figure_db, read_noise  # noqa: E402
from measure.sparam import read_touchstone  # noqa: E402
from measure.tone import tone_amplitude  # noqa: E402
from measure.waves import read_waves  # noqa: E402

RANGES = {
    "high": {"sparam": "sparam_hg", "noise": "noise_hg", "tones": "two_tone_hg"},
    "low": {"sparam": "sparam_lg", "noise": "noise_lg", "tones": "two_tone_lg"},
}

FIT_BAND = (4.9e9, 6.1e9)
CENTRE = 5.5e9
TWO_TONES = (5.4e9, 5.6e9)
SMALL_WINDOW = (2e-9, 12e-9)
LARGE_WINDOW = {"high": (30e-9, 35e-9), "low": (2e-9, 7e-9)}

# per-tone available powers in the decks
SMALL_DBM = -40.0
LARGE_DBM = {"high": -26.0, "low": 0.0}

COMPRESSION_LEVELS = {"high": np.arange(-40.0, 6.0, 1.0), "low": np.arange(-20.0, 26.0, 1.0)}
TWO_TONE_LEVELS = np.arange(-50.0, -29.0, 5.0)

# with a 50 ohm source the two input noise sources cannot be told apart, so the series one carries all
CURRENT_SHARE = 0.0

# both stages compress near their P1dB, but at the two-tone level the tones' gain can move by less than the
# fit resolves (the fast corners in high gain), and c3 then takes the compressive sign
UNRESOLVED_SIGN = 1


def corner_lines(header):
    """.param and .temp lines of the corner header, repeated after a deck so that they win over its own."""
    return [line for line in header.read_text().splitlines() if line.startswith((".param", ".temp"))]


def configured_deck(name, folder, header, netlist):
    """benches/NAME.sp with the corner header, the configured core and the project's cells in place of its includes."""
    source = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    lines = [source[0], f".include {header}", f".include {netlist}"]
    for line in source[1:]:
        if line.startswith(".include ../cells/"):
            lines.append(f".include {ROOT / 'cells' / line.rsplit('/', 1)[1]}")
        elif line.startswith(".include "):
            lines.append(f".include {ROOT / 'benches' / line.split()[1]}")
        elif line.strip() == ".end":
            break
        else:
            lines.append(line)
    lines += corner_lines(header) + [".end"]
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def simulate(name, folder, header, netlist, outputs, defines=()):
    deck = configured_deck(name, folder, header, netlist)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    # one thread an ngspice run; the bench runs its decks side by side instead
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    command = ["ngspice", "-b", *(f"-D{define}" for define in defines), deck.name, "-o", f"{name}.log"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, env=environment)
    log = (folder / f"{name}.log").read_text(errors="replace") if (folder / f"{name}.log").is_file() else ""
    errors = [line for line in log.splitlines() if "error" in line.lower()]
    if result.returncode != 0 or errors:
        raise MeasurementError(f"{name}: ngspice failed in {folder}: {' | '.join(errors[:5]) or result.stderr[-500:]}")
    missing = [output for output in outputs if not (folder / output).is_file()]
    if missing:
        raise MeasurementError(f"{name}: ngspice wrote no {', '.join(missing)} in {folder}")
    return [folder / output for output in outputs]


def fit_data(band, wide):
    """S-parameters of the band file and of the wide file's points inside FIT_BAND, by frequency."""
    frequency = np.concatenate([band.f, wide.f])
    s = np.concatenate([band.s, wide.s])
    inside = (frequency >= FIT_BAND[0] * (1 - 1e-9)) & (frequency <= FIT_BAND[1] * (1 + 1e-9))
    frequency, index = np.unique(frequency[inside], return_index=True)
    return frequency, s[inside][index]


def tone_gains(path, window, frequencies):
    waves = read_waves(path, ["time", "v(tone)", "v(rfout)"])
    source = np.array([tone_amplitude(waves["time"], waves["v(tone)"], f, *window) for f in frequencies])
    output = np.array([tone_amplitude(waves["time"], waves["v(rfout)"], f, *window) for f in frequencies])
    return source, output


# each run: the deck of RANGES, its output files, and the ngspice variables that pick a part of the deck
RUNS = {
    "sparam": ("sparam", ["band.s2p", "wide.s2p"], ()),
    "noise": ("noise", ["noise.txt"], ()),
    "small_tones": ("tones", ["small.txt"], ("small_only",)),
    "large_tones": ("tones", ["large.txt"], ("large_only",)),
}


def start_runs(pool, name, folder, header, netlist):
    """The range's transistor runs, started in the pool, each in its own folder; each gives its output files."""
    return {run: pool.submit(simulate, RANGES[name][deck], folder / run, header, netlist, outputs, defines)
            for run, (deck, outputs, defines) in RUNS.items()}


def transistor_runs(name, runs):
    """Figures of one range from its finished decks."""
    band, wide = runs["sparam"].result()
    (noise,) = runs["noise"].result()
    (small,) = runs["small_tones"].result()
    (large,) = runs["large_tones"].result()

    frequency, s = fit_data(read_touchstone(band), read_touchstone(wide))
    noise_frequency, density = read_noise(noise)
    nf_db = noise_figure_db(density, 50.0, noiseless_source=True)

    # small-signal gains at the two tones and at the centre, from their own transient
    lower, upper = TWO_TONES
    source, output = tone_gains(small, SMALL_WINDOW, [lower, CENTRE, upper])
    small_gain = 2 * output / source

    # two-tone run: tones and third-order products
    products = [2 * lower - upper, 2 * upper - lower]
    large_source, large_output = tone_gains(large, LARGE_WINDOW[name], [lower, upper])
    _, third = tone_gains(large, LARGE_WINDOW[name], products)
    large_gain = 2 * large_output / large_source
    gain_ratio = float(np.mean(large_gain / small_gain[[0, 2]]))

    return {
        "frequency": frequency,
        "s": s,
        "noise_frequency": noise_frequency,
        "nf_db": nf_db,
        "s21_centre_db": float(20 * np.log10(small_gain[1])),
        "large_source": float(np.mean(large_source)),
        "fundamental": large_output,
        "third": third,
        "gain_ratio": gain_ratio,
    }


def fitted_parameters(data):
    params, band_error = model.fit_linear(data["frequency"], data["s"])
    vn, current = model.fit_noise(params, data["noise_frequency"], data["nf_db"], current_share=CURRENT_SHARE)
    params.update(vn=vn, **{"in": current})
    params["c3"] = model.fit_cubic(params, *TWO_TONES, data["large_source"], data["fundamental"], data["third"],
                                   data["gain_ratio"], unresolved_sign=UNRESOLVED_SIGN)
    return params, band_error


def transistor_nf_at(data, frequency):
    return float(np.interp(frequency, data["noise_frequency"], data["nf_db"]))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])

    # the eight transistor runs go side by side: the high-gain two-tone transient sets the bench's time
    with ThreadPoolExecutor(max_workers=len(RANGES) * len(RUNS)) as pool:
        runs = {name: start_runs(pool, name, folder / name, header, netlist) for name in RANGES}
        transistor_data = {name: transistor_runs(name, runs[name]) for name in RANGES}

    figures = {}
    for name in RANGES:
        data = transistor_data[name]
        params, band_error = fitted_parameters(data)
        model.save_parameters(params, folder / f"model_{name}.json")

        runs = folder / name / "model"
        s21_model_db = float(20 * np.log10(np.abs(model.model_sparameters(params, [CENTRE], runs / "sparam")[0, 1, 0])))
        nf_model_db = float(model.model_noise_figure(params, [CENTRE], runs / "noise")[0])
        compression = model.model_compression(params, CENTRE, COMPRESSION_LEVELS[name], runs / "compression")

        short = "hg" if name == "high" else "lg"
        figures[f"p1db_{short}_dbm"] = compression.p1db_dbm
        figures[f"s21_transistors_{short}_db"] = data["s21_centre_db"]
        figures[f"s21_model_{short}_db"] = s21_model_db
        figures[f"s21_error_{short}_db"] = abs(s21_model_db - data["s21_centre_db"])
        figures[f"fit_s21_band_error_{short}_db"] = band_error
        figures[f"nf_transistors_{short}_db"] = transistor_nf_at(data, CENTRE)
        figures[f"nf_model_{short}_db"] = nf_model_db
        figures[f"c3_{short}_per_v2"] = params["c3"]
        figures[f"two_tone_gain_change_{short}_db"] = 20 * np.log10(data["gain_ratio"])
        if name == "high":
            two_tone = model.model_two_tone(params, CENTRE, TWO_TONE_LEVELS, runs / "two_tone")
            figures["iip3_hg_dbm"] = two_tone.iip3_dbm

    figures["s21_error_db"] = max(figures["s21_error_hg_db"], figures["s21_error_lg_db"])
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"model: {error}")
