"""Writes doc/curves.png from the typical-corner runs that `make` leaves in build/signoff/."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import noise, sparam  # noqa: E402


def run_folder(bench):
    folder = ROOT / "build" / "signoff" / f"lna.sim.{bench}" / "spec" / bench / "tt"
    if not folder.is_dir():
        sys.exit(f"curves: {folder} is missing; run make first")
    return folder


def main():
    high = sparam.read_touchstone(run_folder("sparam_hg") / "wide.s2p")
    low = sparam.read_touchstone(run_folder("sparam_lg") / "wide.s2p")
    frequency, density = noise.read_noise(run_folder("noise_hg") / "noise.txt")

    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.4))
    for network, mode in ((high, "high gain"), (low, "low gain")):
        gigahertz = network.f / 1e9
        left.plot(gigahertz, 20 * np.log10(np.abs(network.s[:, 1, 0])), label=f"S21 {mode}")
        left.plot(gigahertz, 20 * np.log10(np.abs(network.s[:, 0, 0])), "--", label=f"S11 {mode}")
    left.axvspan(5.15, 5.85, color="grey", alpha=0.15)
    left.set_xlim(2, 9)
    left.set_ylim(-30, 20)
    left.set_xlabel("frequency (GHz)")
    left.set_ylabel("dB")
    left.legend(fontsize=7)
    left.set_title("S-parameters, tt, extracted core", fontsize=9)

    right.plot(frequency / 1e9, noise.noise_figure_db(density, 50.0, noiseless_source=True), "o-")
    right.set_xlabel("frequency (GHz)")
    right.set_ylabel("NF (dB)")
    right.set_title("high-gain noise figure, tt, extracted core", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "curves.png", dpi=80)


if __name__ == "__main__":
    main()
