import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from flow import logic_netlist
from flow.logic_netlist import NetlistError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def port(direction, bit):
    return {"direction": direction, "bits": [bit]}


def cell(kind, connections, directions, hidden=1):
    return {"hide_name": hidden, "type": kind, "connections": connections, "port_directions": directions}


def module():
    """A gated clock into one flop, whose inverted output drives ready."""
    return {
        "ports": {"clk": port("input", 2), "rst_n": port("input", 3), "pd": port("input", 4),
                  "en": port("input", 5), "ready": port("output", 6)},
        "netnames": {"gated_clock": {"hide_name": 0, "bits": [7]}, "state": {"hide_name": 0, "bits": [8, 9]}},
        "cells": {
            "clock_gate": cell("sg13g2_lgcp_1", {"GCLK": [7], "CLK": [2], "GATE": [10]},
                               {"GCLK": "output", "CLK": "input", "GATE": "input"}, hidden=0),
            "$abc$1": cell("sg13g2_inv_1", {"Y": [10], "A": [4]}, {"Y": "output", "A": "input"}),
            "$abc$2": cell("sg13g2_dfrbp_1", {"Q": [8], "CLK": [7], "D": [5], "RESET_B": [3]},
                           {"Q": "output", "Q_N": "output", "CLK": "input", "D": "input", "RESET_B": "input"}),
            "$abc$3": cell("sg13g2_inv_1", {"Y": [6], "A": [8]}, {"Y": "output", "A": "input"}),
        },
    }


def ports():
    return logic_netlist.cell_ports(CASES / "stdcell_ports.spice")


def test_cells_in_the_kit_port_order():
    lines = logic_netlist.write_subckt(module(), ports()).splitlines()
    assert lines[0] == ".subckt lna_ctrl clk rst_n pd en gain_sel core_on byp_on ready vdd_lv vss"
    assert lines[-1] == ".ends lna_ctrl"
    body = sorted(lines[1:-1])
    assert "xclock_gate gated_clock clk n10 vdd_lv vss sg13g2_lgcp_1" in body
    assert "xu1 n10 pd vdd_lv vss sg13g2_inv_1" in body
    assert "xu2 state_0 u2_q_n_open gated_clock en rst_n vdd_lv vss sg13g2_dfrbp_1" in body
    assert "xu3 ready state_0 vdd_lv vss sg13g2_inv_1" in body


def test_ports_missing_from_the_rtl_stay_open():
    text = logic_netlist.write_subckt(module(), ports())
    assert " gain_sel " not in "\n".join(text.splitlines()[1:])


def test_unknown_port_fails():
    design = module()
    design["ports"]["cal"] = port("input", 11)
    with pytest.raises(NetlistError, match="port cal"):
        logic_netlist.write_subckt(design, ports())


def test_unknown_cell_fails():
    design = module()
    design["cells"]["$abc$3"]["type"] = "sg13g2_nand7_1"
    with pytest.raises(NetlistError, match="sg13g2_nand7_1"):
        logic_netlist.write_subckt(design, ports())


def test_open_input_and_constant_fail():
    design = module()
    del design["cells"]["$abc$2"]["connections"]["D"]
    with pytest.raises(NetlistError, match="input D"):
        logic_netlist.write_subckt(design, ports())
    design = module()
    design["cells"]["$abc$2"]["connections"]["D"] = ["1"]
    with pytest.raises(NetlistError, match="constant"):
        logic_netlist.write_subckt(design, ports())


def test_empty_cell_file_fails(tmp_path):
    (tmp_path / "empty.spice").write_text("* nothing\n")
    with pytest.raises(NetlistError, match="no subcircuit"):
        logic_netlist.cell_ports(tmp_path / "empty.spice")


@pytest.mark.skipif(shutil.which("yosys") is None or not (KIT / logic_netlist.CELLS).is_file(),
                    reason="yosys or the kit's standard cells are missing")
def test_rtl_to_spice(tmp_path):
    output = tmp_path / "lna_ctrl.spice"
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "logic_netlist.py"), str(output)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    kit = logic_netlist.cell_ports(KIT / logic_netlist.CELLS)
    lines = output.read_text().splitlines()
    assert lines[1] == ".subckt lna_ctrl clk rst_n pd en gain_sel core_on byp_on ready vdd_lv vss"
    instances = [line.split() for line in lines if line.startswith("x")]
    assert sum(words[-1].startswith("sg13g2_dfrbp") for words in instances) >= 19
    for words in instances:
        assert len(words) == len(kit[words[-1]]) + 2
