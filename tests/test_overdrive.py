import os
import subprocess
import sys
from pathlib import Path

import pytest

from benches import overdrive
from measure import MeasurementError
from measure.devices import LIMITS, Peak

ROOT = Path(__file__).resolve().parent.parent


def peaks(scale, device="xdut.xcore.xamp.xm2"):
    return {figure: Peak(figure, limit * scale, limit, device, "d-b", 31e-9) for figure, (_, limit) in LIMITS.items()}


@pytest.mark.parametrize("modes", [("high_gain", "off"), ("off", "high_gain")])
def test_worst_mode_in_both_orders(modes):
    runs = {mode: peaks(1.2 if mode == "high_gain" else 0.5) for mode in modes}
    result = overdrive.worst(runs)
    assert result["hv_max_v"][0] == "high_gain"
    assert result["hv_max_v"][1].value == pytest.approx(1.2 * 3.63)


def test_mode_lines_set_every_pin():
    assert overdrive.mode_lines("power_down") == [".param supplies_on=1 core_level=0 bypass_level=0 pd_level=1"]
    assert overdrive.mode_lines("supplies_off") == [".param supplies_on=0 core_level=0 bypass_level=0 pd_level=0"]


def test_record_and_table(tmp_path):
    path = tmp_path / "record.csv"
    overdrive.record(path, "tt", {"high_gain": peaks(1.1), "off": peaks(0.5, "xdut.xcore.xbias.xqc")})
    overdrive.record(path, "ff_cold", {"high_gain": peaks(0.9)})
    text = overdrive.table(path)
    lines = text.splitlines()
    assert len(lines) == 5
    assert lines[2].startswith("| tt | high_gain | 1.650 (over) xm2 | 3.993 (over) xm2")
    assert lines[3].startswith("| tt | off | 0.750 xqc")
    assert "(over)" not in lines[4]


def test_table_of_a_garbled_record_fails(tmp_path):
    path = tmp_path / "record.csv"
    overdrive.record(path, "tt", {"high_gain": peaks(1.0)})
    path.write_text(path.read_text().replace("1.5000", "one"))
    with pytest.raises(MeasurementError, match="unreadable"):
        overdrive.table(path)
    with pytest.raises(MeasurementError, match="cannot read"):
        overdrive.table(tmp_path / "absent.csv")


def test_table_with_a_figure_missing_fails(tmp_path):
    path = tmp_path / "record.csv"
    overdrive.record(path, "tt", {"high_gain": peaks(1.0)})
    path.write_text("\n".join(line for line in path.read_text().splitlines() if "vcb_max_v" not in line) + "\n")
    with pytest.raises(MeasurementError, match="lacks vcb_max_v"):
        overdrive.table(path)


def test_table_lacking_a_run_fails(tmp_path):
    path = tmp_path / "record.csv"
    overdrive.record(path, "tt", {"high_gain": peaks(1.0), "off": peaks(0.5)})
    overdrive.record(path, "ff_cold", {"high_gain": peaks(1.0)})
    assert overdrive.table(path, ["tt"], ["high_gain", "off"]).count("\n") == 5
    with pytest.raises(MeasurementError, match="lacks ff_cold off"):
        overdrive.table(path, ["tt", "ff_cold"], ["high_gain", "off"])


def test_no_mode_at_a_corner_without_a_binding_mode_fails():
    environment = dict(os.environ, SIGNOFF_CORNER="tt")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "overdrive.py")], capture_output=True, text=True,
                            env=environment)
    assert result.returncode == 1
    assert "no binding mode is listed for corner 'tt'" in result.stderr


def test_binding_modes_are_known_modes():
    assert all(mode in overdrive.MODES for modes in overdrive.BINDING.values() for mode in modes)
