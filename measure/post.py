import argparse
import sys
from pathlib import Path

from measure import MeasurementError, noise, sparam

BAND = (5.15e9, 5.85e9)
WIDE = (0.1e9, 20e9)
BAND_CENTRE = 5.5e9


def sparam_figures(folder):
    band = sparam.read_touchstone(folder / "band.s2p")
    wide = sparam.read_touchstone(folder / "wide.s2p")
    return {
        "s21_db": sparam.worst_s21_db(band, *BAND),
        "s11_db": sparam.worst_s11_db(band, *BAND),
        "s22_db": sparam.worst_s22_db(band, *BAND),
        "k": sparam.worst_k(wide, *WIDE),
        "delta": sparam.worst_delta(wide, *WIDE),
    }


def noise_figures(folder, source_ohms, noiseless_source=False):
    frequency, density = noise.read_noise(folder / "noise.txt")
    return {
        "nf_db": noise.worst_noise_figure_db(frequency, density, source_ohms, *BAND, noiseless_source),
        "nf_mid_db": noise.noise_figure_near_db(frequency, density, source_ohms, BAND_CENTRE, noiseless_source),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m measure.post", description="figures from a bench's files")
    commands = parser.add_subparsers(dest="command", required=True)

    sparam_command = commands.add_parser("sparam", help="worst S-parameters in the band, Rollett K to 20 GHz")
    sparam_command.add_argument("folder", type=Path, help="folder holding band.s2p and wide.s2p")

    noise_command = commands.add_parser("noise", help="worst noise figure over the band and at 5.5 GHz")
    noise_command.add_argument("folder", type=Path, help="folder holding noise.txt")
    noise_command.add_argument("--source-ohms", type=float, required=True, help="source resistance of the run")
    noise_command.add_argument(
        "--noiseless-source", action="store_true", help="the run's source resistor is noiseless; add its 290 K noise"
    )

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "sparam":
            figures = sparam_figures(arguments.folder)
        else:
            figures = noise_figures(arguments.folder, arguments.source_ohms, arguments.noiseless_source)
    except (MeasurementError, OSError) as error:
        print(f"measure.post {arguments.command}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
