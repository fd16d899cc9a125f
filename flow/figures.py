import json
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LOGS = ROOT / "build" / "flow"
WORK = LOGS / "orfs"
RUN = Path("ihp-sg13g2") / "lna_ctrl" / "base"
CORNERS = ("slow", "fast")
RULE = "=" * 74
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
CORNER = re.compile(r"^Corner: (\S+)\s*$")
CLOCK_GATE = re.compile(r"^\s*sg13g2_lgcp_1\s", re.MULTILINE)
# the report prints two decimals
AGREEMENT_NS = 0.006


class FlowReportError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise FlowReportError(f"{path} is missing")
    return path.read_text()


def section(report, title):
    blocks = report.split(RULE)
    for block in blocks:
        lines = block.strip("\n").splitlines()
        if lines and lines[0].strip() == title:
            return "\n".join(lines[2:])
    raise FlowReportError(f"no section '{title}' in the final report")


def worst_path(report, title):
    paths = []
    corner = None
    for line in section(report, title).splitlines():
        found = CORNER.match(line)
        if found:
            corner = found.group(1)
            continue
        if "slack (" in line:
            found = SLACK.match(line)
            if not found or corner is None:
                raise FlowReportError(f"unreadable slack line in '{title}': {line.strip()}")
            slack = float(found.group(1))
            if (slack < 0) != (found.group(2) == "VIOLATED"):
                raise FlowReportError(f"slack and verdict disagree in '{title}': {line.strip()}")
            paths.append((slack, corner))
            corner = None
    if not paths:
        raise FlowReportError(f"no timed path in '{title}'")
    return min(paths)


def metric(path, key):
    try:
        metrics = json.loads(read(path))
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path} is not JSON: {error}") from error
    if key not in metrics:
        raise FlowReportError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowReportError(f"{key} in {path} is not a number: {value!r}")
    return value


def check_corners(log):
    for corner in CORNERS:
        if not re.search(rf"^read_liberty -corner {corner} \S+", log, re.MULTILINE):
            raise FlowReportError(f"the final report did not load the {corner} corner")


def slack(work, delay, key):
    report = read(work / "reports" / RUN / "6_finish.rpt")
    value, corner = worst_path(report, f"finish report_checks -path_delay {delay}")
    if corner not in CORNERS:
        raise FlowReportError(f"worst {delay} path at an unknown corner {corner}")
    recorded = metric(work / "logs" / RUN / "6_report.json", key)
    if abs(recorded - value) > AGREEMENT_NS:
        raise FlowReportError(f"{key} is {recorded} but the final report gives {value}")
    return recorded, corner


def route_violations(work):
    log = read(work / "logs" / RUN / "5_2_route.log")
    if "Complete detail routing" not in log:
        raise FlowReportError("the detailed router did not finish")
    report = read(work / "reports" / RUN / "5_route_drc.rpt")
    count = len(re.findall(r"^violation type: ", report, re.MULTILINE))
    if report.strip() and count == 0:
        raise FlowReportError("the detailed router's report is not readable")
    recorded = metric(work / "logs" / RUN / "5_2_route.json", "detailedroute__route__drc_errors")
    if recorded != count:
        raise FlowReportError(f"the router counted {recorded} violations, its report lists {count}")
    return count


def check_clock_gate(work):
    netlist = read(work / "results" / RUN / "6_final.v")
    count = len(CLOCK_GATE.findall(netlist))
    if count != 1:
        raise FlowReportError(f"the final netlist holds {count} sg13g2_lgcp_1 clock gates, not 1")


def figures(work):
    check_corners(read(work / "logs" / RUN / "6_report.log"))
    check_clock_gate(work)
    setup, setup_corner = slack(work, "max", "finish__timing__setup__ws")
    hold, hold_corner = slack(work, "min", "finish__timing__hold__ws")
    return {
        "setup_slack_ns": (setup, setup_corner),
        "hold_slack_ns": (hold, hold_corner),
        "route_violations": (route_violations(work), None),
    }


def run_flow():
    LOGS.mkdir(parents=True, exist_ok=True)
    with open(LOGS / "flow.log", "w") as log:
        result = subprocess.run([str(ROOT / "flow" / "flow.sh")], stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowReportError(f"the flow failed, see {LOGS / 'flow.log'}")


def main():
    try:
        run_flow()
        values = figures(WORK)
    except FlowReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, (value, corner) in values.items():
        if corner:
            print(f"{name} = {value:.3f}")
            print(f"{name}: worst at the {corner} corner", file=sys.stderr)
        else:
            print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
