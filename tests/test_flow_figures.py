import json
from pathlib import Path

import pytest

from flow import figures
from flow.figures import FlowReportError

CASES = Path(__file__).resolve().parent / "cases"
FINISH = (CASES / "flow_finish.rpt").read_text()
VIOLATION = ("violation type: Metal Spacing\n\tsrcs: net:_006_\n"
             "\tbbox = (86.6200, 54.1400) - (86.6300, 54.6250) on Layer Metal2\n")
LIBERTY = ("read_liberty -corner slow /flow/lib/sg13g2_stdcell_slow_1p08V_125C.lib\n"
           "read_liberty -corner fast /flow/lib/sg13g2_stdcell_fast_1p32V_m40C.lib\n")
GATE = " sg13g2_lgcp_1 clock_gate (.GATE(_000_),\n    .CLK(clk),\n    .GCLK(gated_clk));\n"
NETLIST = "module lna_ctrl (clk);\n" + GATE + " sg13g2_dfrbpq_1 ready_reg (.CLK(gated_clk));\nendmodule\n"


def write_run(work, finish=FINISH, setup=11.3814, hold=0.113158, drc="", drc_count=0,
              liberty=LIBERTY, routed=True, netlist=NETLIST):
    reports = work / "reports" / figures.RUN
    logs = work / "logs" / figures.RUN
    results = work / "results" / figures.RUN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    results.mkdir(parents=True)
    (results / "6_final.v").write_text(netlist)
    (reports / "6_finish.rpt").write_text(finish)
    (reports / "5_route_drc.rpt").write_text(drc)
    (logs / "6_report.log").write_text(liberty)
    (logs / "6_report.json").write_text(json.dumps({"finish__timing__setup__ws": setup,
                                                    "finish__timing__hold__ws": hold}))
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": drc_count}))
    (logs / "5_2_route.log").write_text("[INFO DRT-0198] Complete detail routing.\n" if routed else "")
    return work


def swap_paths(report, title):
    start = report.index(title)
    end = report.find("=" * 74, start)
    end = len(report) if end < 0 else end
    head, body = report[:start], report[start:end]
    first = body.index("Startpoint:")
    second = body.index("Startpoint:", first + 1)
    swapped = body[:first] + body[second:].rstrip("\n") + "\n\n\n" + body[first:second]
    return head + swapped + report[end:]


def test_known_run(tmp_path):
    values = figures.figures(write_run(tmp_path))
    assert values["setup_slack_ns"] == (pytest.approx(11.3814), "slow")
    assert values["hold_slack_ns"] == (pytest.approx(0.113158), "fast")
    assert values["route_violations"] == (0, None)


@pytest.mark.parametrize("title", ["finish report_checks -path_delay max",
                                   "finish report_checks -path_delay min"])
def test_worst_path_in_either_order(tmp_path, title):
    swapped = swap_paths(FINISH, title)
    assert swapped != FINISH
    values = figures.figures(write_run(tmp_path, finish=swapped))
    assert values["setup_slack_ns"] == (pytest.approx(11.3814), "slow")
    assert values["hold_slack_ns"] == (pytest.approx(0.113158), "fast")


def test_violated_hold_reads_negative(tmp_path):
    finish = FINISH.replace("0.11   slack (MET)", "-0.25   slack (VIOLATED)")
    values = figures.figures(write_run(tmp_path, finish=finish, hold=-0.2512))
    assert values["hold_slack_ns"] == (pytest.approx(-0.2512), "fast")


def test_route_violations_counted(tmp_path):
    values = figures.figures(write_run(tmp_path, drc=VIOLATION * 3, drc_count=3))
    assert values["route_violations"] == (3, None)


@pytest.mark.parametrize("change, message", [
    (dict(finish=FINISH.replace("11.38   slack", "11.3x   slack")), "unreadable slack"),
    (dict(finish=FINISH.replace("-path_delay min", "-path_delay minimum")), "no section"),
    (dict(finish=FINISH.replace("0.11   slack (MET)", "0.11   slack (VIOLATED)")), "disagree"),
    (dict(setup=10.9), "final report gives 11.38"),
    (dict(liberty=LIBERTY.splitlines()[0]), "fast corner"),
    (dict(drc="garbled\n"), "not readable"),
    (dict(drc=VIOLATION, drc_count=0), "report lists 1"),
    (dict(routed=False), "did not finish"),
    (dict(netlist=NETLIST.replace(GATE, "")), "holds 0 sg13g2_lgcp_1"),
    (dict(netlist=NETLIST.replace(GATE, GATE * 2)), "holds 2 sg13g2_lgcp_1"),
])
def test_bad_run_fails(tmp_path, change, message):
    with pytest.raises(FlowReportError, match=message):
        figures.figures(write_run(tmp_path, **change))


@pytest.mark.parametrize("name", ["reports/{run}/6_finish.rpt", "reports/{run}/5_route_drc.rpt",
                                  "logs/{run}/6_report.json", "logs/{run}/5_2_route.json",
                                  "results/{run}/6_final.v"])
def test_missing_file_fails(tmp_path, name):
    work = write_run(tmp_path)
    (work / name.format(run=figures.RUN)).unlink()
    with pytest.raises(FlowReportError, match="missing"):
        figures.figures(work)


def test_missing_metric_fails(tmp_path):
    work = write_run(tmp_path)
    (work / "logs" / figures.RUN / "6_report.json").write_text(json.dumps({"finish__timing__setup__ws": 11.3814}))
    with pytest.raises(FlowReportError, match="no finish__timing__hold__ws"):
        figures.figures(work)
