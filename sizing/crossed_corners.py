"""Short benches of each block at corners that cross the locked ones, on the extracted core, outside CI."""
import concurrent.futures
import csv
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "crossed"
CONFIG = BUILD / "crossed.toml"
WORKERS = 2

# slow and cold at high supply, fast and hot at low supply, passives against transistors
CORNERS = {
    "ss_cold_high_supply": dict(process="ss", vdd=2.75, temp=-40, passives="wcs", hbt="wcs", vdd_lv=1.32),
    "ff_hot_low_supply": dict(process="ff", vdd=2.25, temp=85, passives="bcs", hbt="bcs", vdd_lv=1.08),
    "ss_cold_fast_passives": dict(process="ss", vdd=2.25, temp=-40, passives="bcs", hbt="wcs", vdd_lv=1.08),
    "ss_hot_fast_passives": dict(process="ss", vdd=2.25, temp=85, passives="bcs", hbt="wcs", vdd_lv=1.08),
    "ff_cold_slow_passives": dict(process="ff", vdd=2.75, temp=-40, passives="wcs", hbt="bcs", vdd_lv=1.32),
    "ff_hot_slow_passives": dict(process="ff", vdd=2.75, temp=85, passives="wcs", hbt="bcs", vdd_lv=1.32),
}

# the shortest bench of each block: amplifier, attenuator, bias
BENCHES = ["sparam_hg", "noise_hg", "sparam_lg", "power"]


def write_config():
    BUILD.mkdir(parents=True, exist_ok=True)
    lines = ['include = "signoff/lna.toml"', 'name = "crossed"', ""]
    for name, corner in CORNERS.items():
        lines += [
            "[[corner]]",
            f'name = "{name}"',
            f'process = "{corner["process"]}"',
            f"vdd = {corner['vdd']}",
            f"temp = {corner['temp']}",
            f'res = "{corner["passives"]}"',
            f'cap = "{corner["passives"]}"',
            f'hbt = "{corner["hbt"]}"',
            f"params = {{vdd_lv = {corner['vdd_lv']}}}",
            "",
        ]
    CONFIG.write_text("\n".join(lines))


def run(bench, corner):
    result = subprocess.run(
        ["signoff", "sim", str(CONFIG.relative_to(ROOT)), bench, "--corner", corner, "--samples", "0"],
        cwd=ROOT, capture_output=True, text=True,
    )
    (BUILD / f"{bench}.{corner}.log").write_text(result.stdout + result.stderr)
    values = BUILD / f"{bench}.{corner}.csv"
    source = ROOT / "build" / "signoff" / f"crossed.sim.{bench}" / "spec" / "values.csv"
    rows = []
    if result.returncode == 0 and source.is_file():
        rows = list(csv.DictReader(source.open()))
        values.write_text(source.read_text())
    return bench, corner, result.returncode, result.stdout, rows


def main():
    write_config()
    jobs = [(bench, corner) for bench in BENCHES for corner in CORNERS]

    # runs of one bench share its output folder, so each bench's corners run one after another
    def bench_jobs(bench):
        return [run(bench, corner) for corner in CORNERS]

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        results = [item for items in pool.map(bench_jobs, BENCHES) for item in items]

    failed = False
    for bench, corner, code, stdout, rows in results:
        figures = [line for line in stdout.splitlines() if line.startswith(f"{bench} {corner}")]
        verdicts = [line for line in stdout.splitlines() if line.startswith("row ")]
        print(f"{bench} at {corner}: exit {code}")
        for line in figures + verdicts:
            print(f"  {line}")
        if code != 0 or not figures:
            failed = True
    print(f"{len(jobs)} runs; outputs in {BUILD}")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
