"""Each device's share of the high-gain noise figure at 5.5 GHz and tt, on the schematic and the extracted core."""
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.noise import read_noise_contributions  # noqa: E402

BUILD = ROOT / "build" / "noise_contributions"
RUN = ROOT / "build" / "signoff" / "lna.sim.noise_hg"
SWEEP = "noise v(rfout) vsource lin 15 5.15g 5.85g"
POINT = "noise v(rfout) vsource lin 1 5.5g 5.5g 1"
OUTPUT = "wrdata noise.txt inoise_spectrum"

# a device belongs to the first group whose schematic path or extracted terminals match
GROUPS = [
    ("S_in", r"xamp\.xs_in$", "sg13_lv_nmos", {"rfin", "xamp_inp"}),
    ("M2", r"xamp\.xm2$", "sg13_hv_nmos", {"col", "vcas", "xamp_stack"}),
    ("M3", r"xamp\.xm3$", "sg13_hv_nmos", {"tank", "vdd", "xamp_stack"}),
    ("Q1 clamp", r"xamp\.xclamp_be$", "sg13_hv_nmos", {"emit", "base"}),
    ("tank clamp", r"xamp[._]xclamp_(t1|t2|r1|r2)$", "rppd", {"xamp_clamp_mid"}),
    ("Q1", r"xamp\.xq1_\d+$", "npn13g2", {"col", "base", "emit"}),
    ("Lb", r"^xdut\.xlb$", None, None),
    ("Le", r"^xdut\.xle$", None, None),
    ("Lt", r"^xdut\.xlt$", None, None),
    ("Rb", r"xbias\.xrb$", "rppd", {"base_in"}),
]


def instances(netlist):
    """model and terminal nets of each extracted device, by its lower-case name"""
    devices = {}
    for line in netlist.read_text().splitlines():
        fields = [field for field in line.lower().split() if "=" not in field]
        if fields and fields[0].startswith("x"):
            devices[fields[0]] = (fields[-1], set(fields[1:-1]))
    return devices


def group(name, devices):
    if "." not in name:
        return "bench"
    path = name.split(" ")[0].split(".", 1)[1].rsplit(".", 1)[0]
    model, nets = devices.get(path.rsplit(".", 1)[-1], (None, set())) if path.startswith("xdut.xcore.") else (None, set())
    for label, pattern, kind, terminals in GROUPS:
        if re.search(pattern, path) or (kind and model == kind and terminals <= nets):
            return label
    return "rest" if path.startswith("xdut.") else "bench"


def contributions(view):
    command = ["signoff", "sim", "signoff/lna.toml", "noise_hg", "--corner", "tt", "--samples", "0"]
    subprocess.run(command + (["--schematic"] if view == "schematic" else []), cwd=ROOT, check=True,
                   stdout=subprocess.DEVNULL)
    folder = BUILD / view
    shutil.rmtree(folder, ignore_errors=True)
    shutil.copytree(RUN, folder)
    run = folder / "spec" / "noise_hg" / "tt"
    shutil.copy(folder / "spice" / ".spiceinit", run)

    deck = (run / "run.sp").read_text()
    for old, new in ((SWEEP, POINT), (OUTPUT, "print all > contributions.txt")):
        if old not in deck:
            sys.exit(f"noise_contributions: the noise_hg deck no longer holds '{old}'")
        deck = deck.replace(old, new)
    (run / "contributions.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "contributions.sp", "-o", "contributions.log"], cwd=run, check=True)

    netlist = next((folder / "netlists").glob("lna_core*.spice"))
    devices = instances(netlist) if view == "extracted" else {}
    shares = {}
    for name, share in read_noise_contributions(run / "contributions.txt", 50.0).items():
        label = group(name, devices)
        shares[label] = shares.get(label, 0.0) + share
    return shares


def main():
    views = {view: contributions(view) for view in ("schematic", "extracted")}
    labels = [label for label, *_ in GROUPS] + ["rest", "bench"]
    print("share of F - 1 at 5.5 GHz, tt, signoff sim signoff/lna.toml noise_hg")
    print(f"{'device':10s} {'schematic':>10s} {'extracted':>10s}")
    for label in labels:
        print(f"{label:10s} {views['schematic'].get(label, 0.0):10.3f} {views['extracted'].get(label, 0.0):10.3f}")
    totals = {view: sum(shares.values()) for view, shares in views.items()}
    print(f"{'F - 1':10s} {totals['schematic']:10.3f} {totals['extracted']:10.3f}")
    nf = {view: 10 * math.log10(1 + total) for view, total in totals.items()}
    print(f"{'NF, dB':10s} {nf['schematic']:10.2f} {nf['extracted']:10.2f}")


if __name__ == "__main__":
    main()
