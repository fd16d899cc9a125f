"""Noise parameters of Q1 in its cascode, and the lna's noise and compression against Cbe."""
import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.compression import gain_compression_db, input_p1db  # noqa: E402
from measure.noise import fit_noise_parameters, noise_factor  # noqa: E402
from measure.tone import tone_amplitude  # noqa: E402
from measure.waves import read_waves  # noqa: E402

FREQUENCY = 5.5e9
OMEGA = 2 * math.pi * FREQUENCY
BUILD = ROOT / "build" / "sizing"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
WORKERS = int(os.environ.get("SIZING_WORKERS", "4"))

# corners as in signoff/lna.limits.toml
CORNERS = {
    "tt": dict(process="tt", passive="typ", temp=27, vdd=2.5, vdd_lv=1.2),
    "ss_cold": dict(process="ss", passive="wcs", temp=-40, vdd=2.25, vdd_lv=1.08),
    "ss_hot": dict(process="ss", passive="wcs", temp=85, vdd=2.25, vdd_lv=1.08),
    "ff_cold": dict(process="ff", passive="bcs", temp=-40, vdd=2.75, vdd_lv=1.32),
    "ff_hot": dict(process="ff", passive="bcs", temp=85, vdd=2.75, vdd_lv=1.32),
}

# source impedances for the noise-parameter fit, ohm
SOURCES = [(50, 0), (25, 0), (100, 0), (50, 60), (50, 120), (25, 100), (100, 100), (50, -60), (25, 40)]

EMITTERS_PER_UNIT = 4


def header(corner):
    setting = CORNERS[corner]
    lines = [f".lib {MODELS}/models/cornerMOSlv.lib mos_{setting['process']}",
             f".lib {MODELS}/models/cornerMOShv.lib mos_{setting['process']}",
             f".lib {MODELS}/models/cornerRES.lib res_{setting['passive']}",
             f".lib {MODELS}/models/cornerCAP.lib cap_{setting['passive']}",
             f".lib {MODELS}/models/cornerHBT.lib hbt_{setting['passive']}",
             f".temp {setting['temp']}",
             f".param vdd={setting['vdd']} vdd_lv={setting['vdd_lv']}"]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    osdi = sorted((MODELS / "osdi").glob("*.osdi"))
    text = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi '{path}'" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(text) + "\n")


def ngspice(folder, name, deck):
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / f"{name}.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                          env=environment)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^(Error|.*Timestep too small)", done.stdout + done.stderr):
        raise RuntimeError(f"ngspice failed in {folder}/{name}.log")
    return done.stdout


def value(text, name):
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", text)
    if not found:
        raise RuntimeError(f"{name} missing from the ngspice output")
    return [float(item) for item in found]


# noise parameters of the q1 stage

STAGE = """q1 stage noise: {units} units of npn13G2, cascode m2 160 um
{header}
.options sparse
.param vbase=0.8
vsource source 0 dc 0 ac 1
rsource source s1 50 noisy=0
lsource s1 s2 1p
csource s2 base 1
vbias bias 0 dc {{vbase}}
lbias bias base 1u
{devices}
{cbe}
vcas cas 0 dc 1.91
xm2 drain cas col 0 sg13_hv_nmos w=160u l=0.45u ng=40
vsense supply drain dc 0
vsupply supply 0 dc 2.5
fcopy 0 copy vsense 1
rcopy copy 0 1 noisy=0
.control
let low = 0.6
let high = 1.0
repeat 26
  let middle = (low + high) / 2
  alter vbias dc = middle
  op
  if i(vsense) > {current}
    let high = middle
  else
    let low = middle
  end
end
alter vbias dc = (low + high) / 2
op
let collector = i(vsense)
print collector
{runs}
.endc
.end
"""


def stage_deck(units, current, cbe):
    devices = "\n".join(f"xq{index} col base 0 0 npn13G2 Nx={EMITTERS_PER_UNIT}" for index in range(units))
    runs = []
    for resistance, reactance in SOURCES:
        inductance = max(reactance, 0) / OMEGA + 1e-15
        capacitance = 1 / (OMEGA * -reactance) if reactance < 0 else 1.0
        runs += [f"alter rsource {resistance}", f"alter lsource {inductance}", f"alter csource {capacitance}",
                 f"noise v(copy) vsource lin 1 {FREQUENCY} {FREQUENCY}",
                 "let density = inoise_spectrum", "print density"]
    return STAGE.format(units=units, header=header("tt"), devices=devices, current=current,
                        cbe=f"cbe base 0 {cbe}" if cbe else "", runs="\n".join(runs))


def stage_point(units, current, cbe=0.0):
    folder = BUILD / "stage" / f"u{units}_i{current * 1e3:g}_c{cbe * 1e15:g}"
    text = ngspice(folder, "stage", stage_deck(units, current, cbe))
    collector = value(text, "collector")[0]
    density = np.array(value(text, "density"))
    factor = [noise_factor(item, resistance, noiseless_source=True) for item, (resistance, _) in zip(density, SOURCES)]
    admittance = np.array([1 / complex(resistance, reactance) for resistance, reactance in SOURCES])
    fit = fit_noise_parameters(admittance, factor)
    return dict(units=units, emitters=units * EMITTERS_PER_UNIT, current_ma=collector * 1e3, cbe_pf=cbe * 1e12,
                nfmin_db=fit.nfmin_db, rn=fit.rn, ropt=fit.zopt.real, xopt=fit.zopt.imag)


# the lna against cbe

def write_cells(folder, changes=()):
    """The lna's cells into folder/cells.sp, each (cell, line pattern, replacement) applied once or more."""
    texts = {name: (ROOT / f"cells/{name}.sp").read_text() for name in ("coil", "lna_amp", "lna_bias", "lna_atten", "lna_core", "lna")}
    for name, pattern, replacement in changes:
        texts[name], count = re.subn(rf"(?m)^{pattern}$", replacement, texts[name])
        if not count:
            raise RuntimeError(f"{pattern} not found in cells/{name}.sp")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.sp").write_text("\n".join(texts.values()))


def lna_cells(folder, cbe_side_um, base_nh):
    cbe = f"xcbe base emit cap_cmim w={cbe_side_um}u l={cbe_side_um}u" if cbe_side_um else ""
    write_cells(folder, [("lna_amp", r"xcbe base emit cap_cmim .*", lambda match: cbe),
                         ("lna", r"xlb base_in base coil l=\S+( .*)?", lambda match: f"xlb base_in base coil l={base_nh}n")])


FIXTURE = f""".param iref_current=0.25m
.include {ROOT}/benches/supplies.sp
xdut rfin rfout iref core_on byp_on 0 vdd vdd_lv 0 lna
vcore core_source 0 {{vdd_lv}}
rcore core_source core_on 1k
rbypass byp_on 0 1k
"""


def match(folder, base_nh):
    deck = f"""lna match\n{header('tt')}.include cells.sp\n{FIXTURE}
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50
.control
sp lin 3 5.15g 5.85g
let s11 = db(s_1_1)
let s21 = db(s_2_1)
print s11 s21
.endc
.end
"""
    text = ngspice(folder, "match", deck)
    rows = re.findall(r"(?m)^\d+\s+\S+\s+(\S+)\s+(\S+)\s*$", text)
    values = np.array(rows, dtype=float)
    return values[:, 0].max(), values[:, 1].min()


def tuned_base_coil(cbe_side_um):
    """The lb that gives the lowest worst S11 over the band, by golden-section search."""
    folder = BUILD / "lna" / f"cbe{cbe_side_um:g}" / "tune"
    cost = {}

    def worst(base_nh):
        base_nh = round(base_nh, 3)
        if base_nh not in cost:
            lna_cells(folder, cbe_side_um, base_nh)
            cost[base_nh] = match(folder, base_nh)[0]
        return cost[base_nh]

    low, high = 0.8, 2.8
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(14):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if worst(left) < worst(right):
            high = right
        else:
            low = left
    return round((low + high) / 2, 3)


def lna_noise(folder):
    deck = f"""lna noise\n{header('tt')}.include cells.sp\n{FIXTURE}
vsource source 0 dc 0 ac 1
rsource source rfin 50 noisy=0
rload rfout 0 50 noisy=0
.options sparse
.control
noise v(rfout) vsource lin 1 {FREQUENCY} {FREQUENCY}
setplot noise1
let density = inoise_spectrum
print density
.endc
.end
"""
    density = value(ngspice(folder, "noise", deck), "density")[0]
    return 10 * math.log10(noise_factor(density, 50.0, noiseless_source=True))


# the tone's rectified base current lowers vbe through rb, so tones are read after
# about three time constants of the base bias (bias_settling gives them)
SETTLED = (30e-9, 40e-9)


def lna_tone(folder, corner, dbm, stop=SETTLED[1], probe_vbe=False):
    peak = 2 * math.sqrt(2 * 50 * 10 ** ((dbm - 30) / 10))
    columns = "v(tone) v(rfout)" + " v(vbe)" * probe_vbe
    deck = f"""lna tone {dbm} dBm\n{header(corner)}.include {folder}/cells.sp\n{FIXTURE}
vtone tone 0 dc 0 sin(0 {peak} {FREQUENCY})
rsource tone rfin 50
rload rfout 0 50
bvbe vbe 0 v=v(xdut.base)-v(xdut.emit)
.options method=gear reltol=1e-4 klu
.control
save {columns}
tran 2p {stop} 0 4p
set wr_singlescale
set wr_vecnames
wrdata tone.txt {columns}
.endc
.end
"""
    place = folder / f"{corner}_{dbm:g}"
    ngspice(place, "tone", deck)
    return read_waves(place / "tone.txt", ["time", *columns.split()])


def tone_amplitudes(folder, corner, dbm):
    waves = lna_tone(folder, corner, dbm)
    return [tone_amplitude(waves["time"], waves[name], FREQUENCY, *SETTLED) for name in ("v(tone)", "v(rfout)")]


def bias_settling(corner, dbm=-13):
    """Time constant of the mean vbe of q1 after a tone starts, from an exponential fit past the first 4 ns."""
    from scipy.optimize import curve_fit

    folder = BUILD / "settling"
    write_cells(folder)
    waves = lna_tone(folder, corner, dbm, stop=120e-9, probe_vbe=True)
    period = 1 / FREQUENCY
    starts = np.arange(4e-9, 120e-9 - 11 * period, 11 * period)
    times = starts + 5.5 * period
    means = np.array([np.mean(np.interp(np.linspace(start, start + 11 * period, 220, endpoint=False), waves["time"], waves["v(vbe)"]))
                      for start in starts])
    (step, tau, final), _ = curve_fit(lambda t, a, b, c: a * np.exp(-(t - times[0]) / b) + c, times, means,
                                      p0=(means[0] - means[-1], 15e-9, means[-1]))
    return dict(corner=corner, tau_ns=tau * 1e9, drop_mv=step * 1e3)


LEVELS = [-40, -22, -19, -16, -13, -10, -7]


def cbe_point(cbe_side_um):
    base_nh = tuned_base_coil(cbe_side_um)
    folder = BUILD / "lna" / f"cbe{cbe_side_um:g}"
    lna_cells(folder, cbe_side_um, base_nh)
    s11, s21 = match(folder, base_nh)
    result = dict(cbe_side_um=cbe_side_um, cbe_pf=cbe_side_um**2 * 1.5e-3, lb_nh=base_nh, s11_db=s11, s21_db=s21,
                  nf_db=lna_noise(folder))
    for corner in ("tt", "ss_cold", "ff_cold"):
        tones = [tone_amplitudes(folder, corner, level) for level in LEVELS]
        result[f"compression_{corner}_db"] = gain_compression_db(*tones[0], *tones[1])
        output_dbm = [10 * math.log10((output**2) / 100 / 1e-3) for _, output in tones]
        try:
            result[f"p1db_{corner}_dbm"] = input_p1db(LEVELS, output_dbm)
        except Exception:
            result[f"p1db_{corner}_dbm"] = float("nan")
    return result


def plot(stage, with_cbe, cbe_rows, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, middle, right) = plt.subplots(1, 3, figsize=(12, 3.6))
    emitters = [row["emitters"] for row in stage]
    left.plot(emitters, [row["ropt"] for row in stage], "o-")
    left.axhline(50, color="grey", lw=0.8)
    left.set_xlabel("Q1 emitters at 4 mA, no Cbe")
    left.set_ylabel("Ropt (ohm)")
    twin = left.twinx()
    twin.plot(emitters, [row["nfmin_db"] for row in stage], "s--", color="C1")
    twin.set_ylabel("NFmin (dB)", color="C1")
    left.set_title("Q1 in its cascode, 5.5 GHz, tt", fontsize=9)

    middle.plot([row["cbe_pf"] for row in with_cbe], [row["ropt"] for row in with_cbe], "o-")
    middle.axhline(50, color="grey", lw=0.8)
    middle.set_xlabel("Cbe (pF), 32 emitters at 4 mA")
    middle.set_ylabel("Ropt (ohm)")
    middle.set_title("Ropt against Cbe, 5.5 GHz, tt", fontsize=9)

    cbe = [row["cbe_pf"] for row in cbe_rows]
    right.plot(cbe, [row["nf_db"] for row in cbe_rows], "o-", label="NF at 50 ohm, tt")
    right.plot(cbe, [row["s21_db"] / 10 for row in cbe_rows], "^-", label="S21 / 10, tt")
    right.set_xlabel("Cbe (pF)")
    right.set_ylabel("dB")
    twin = right.twinx()
    for corner, style in (("tt", "C2"), ("ss_cold", "C3"), ("ff_cold", "C4")):
        twin.plot(cbe, [row[f"p1db_{corner}_dbm"] for row in cbe_rows], "s--", color=style, label=f"P1dB {corner}")
    twin.axhline(-19, color="grey", lw=0.8)
    twin.set_ylim(-22, -6)
    twin.set_ylabel("input P1dB (dBm)")
    right.set_title("lna against Cbe, 5.5 GHz, schematic", fontsize=9)
    lines = right.get_legend_handles_labels()[0] + twin.get_legend_handles_labels()[0]
    labels = right.get_legend_handles_labels()[1] + twin.get_legend_handles_labels()[1]
    right.legend(lines, labels, fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def main():
    if BUILD.exists():
        shutil.rmtree(BUILD)
    with concurrent.futures.ProcessPoolExecutor(WORKERS) as pool:
        stage = list(pool.map(stage_point, [4, 6, 8, 12, 16, 20], [4e-3] * 6))
        density = list(pool.map(stage_point, [8] * 5 + [16] * 5, [2e-3, 3e-3, 4e-3, 6e-3, 8e-3] * 2))
        with_cbe = list(pool.map(stage_point, [8] * 6, [4e-3] * 6, [0, 0.1e-12, 0.15e-12, 0.22e-12, 0.3e-12, 0.4e-12]))
        cbe_rows = list(pool.map(cbe_point, [0, 8, 10, 12, 14, 16]))
        settling = list(pool.map(bias_settling, list(CORNERS)))

    print("Q1 stage at 5.5 GHz, tt (schematic)")
    print("emitters  I_C mA  Cbe pF  NFmin dB  Rn ohm  Zopt ohm")
    for row in stage + density + with_cbe:
        print(f"{row['emitters']:8d}  {row['current_ma']:6.2f}  {row['cbe_pf']:6.2f}  {row['nfmin_db']:8.2f}  "
              f"{row['rn']:6.1f}  {row['ropt']:5.1f}{row['xopt']:+6.1f}j")
    print()
    print("lna against Cbe (schematic); S11, S21 and NF at tt, compression at -22 dBm and P1dB at three corners")
    print("Cbe pF  Lb nH  S11 dB  S21 dB  NF dB  cmp tt  cmp ss_cold  cmp ff_cold  P1dB tt  P1dB ss_cold  P1dB ff_cold")
    for row in cbe_rows:
        print(f"{row['cbe_pf']:6.2f}  {row['lb_nh']:5.2f}  {row['s11_db']:6.1f}  {row['s21_db']:6.1f}  {row['nf_db']:5.2f}  "
              f"{row['compression_tt_db']:6.2f}  {row['compression_ss_cold_db']:11.2f}  {row['compression_ff_cold_db']:11.2f}  "
              f"{row['p1db_tt_dbm']:8.1f}  {row['p1db_ss_cold_dbm']:12.1f}  {row['p1db_ff_cold_dbm']:12.1f}")
    print()
    print("base bias after a -13 dBm tone at 5.5 GHz starts (schematic): fall of the mean vbe past 4 ns and its time constant")
    for row in settling:
        print(f"{row['corner']:8s}  {row['drop_mv']:5.1f} mV  {row['tau_ns']:5.1f} ns")
    plot(stage, with_cbe, cbe_rows, ROOT / "doc" / "sizing.png")


if __name__ == "__main__":
    main()
