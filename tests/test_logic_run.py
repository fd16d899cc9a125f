import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def copy_tree(folder):
    shutil.copytree(ROOT / "benches" / "logic", folder / "benches" / "logic")
    shutil.copytree(ROOT / "rtl", folder / "rtl")
    return folder


def without_signoff_dir():
    return {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}


def run(folder, environment=None):
    return subprocess.run([str(folder / "benches" / "logic" / "run.sh")], cwd=folder, capture_output=True,
                          text=True, timeout=300, env=environment or without_signoff_dir())


def edit_rtl(folder, old, new):
    source = folder / "rtl" / "lna_ctrl.sv"
    text = source.read_text()
    assert text.count(old) == 1
    source.write_text(text.replace(old, new))


def failures(result):
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if line.startswith("failures = ")]
    assert len(lines) == 1
    return int(lines[0].split(" = ")[1])


def test_clean_rtl_passes(tmp_path):
    assert failures(run(copy_tree(tmp_path))) == 0


def test_doubled_wake_count_fails(tmp_path):
    folder = copy_tree(tmp_path)
    edit_rtl(folder, "WAKE_CLOCKS   = 4", "WAKE_CLOCKS   = 8")
    assert failures(run(folder)) > 0


def test_shorter_settle_count_fails(tmp_path):
    folder = copy_tree(tmp_path)
    edit_rtl(folder, "SETTLE_CLOCKS = 8", "SETTLE_CLOCKS = 7")
    assert failures(run(folder)) > 0


def test_open_clock_gate_fails(tmp_path):
    folder = copy_tree(tmp_path)
    edit_rtl(folder, ".A (clk),\n        .B (pd_b)", ".A (clk),\n        .B (1'b1)")
    edit_rtl(folder, ".GATE (gate_late)", ".GATE (1'b1)")
    result = run(folder)
    assert failures(result) > 0
    assert "the gated clock rose while PD was high" in result.stderr


def test_wake_count_after_reset_fails(tmp_path):
    folder = copy_tree(tmp_path)
    edit_rtl(folder, "from_power_down <= 1'b0;", "from_power_down <= 1'b1;")
    assert failures(run(folder)) > 0


def test_missing_cell_models_fail(tmp_path):
    folder = copy_tree(tmp_path / "copy")
    result = run(folder, dict(without_signoff_dir(), PDK_ROOT=str(tmp_path / "nokit")))
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert "failures =" not in result.stdout


def test_broken_rtl_fails(tmp_path):
    folder = copy_tree(tmp_path)
    source = folder / "rtl" / "lna_ctrl.sv"
    source.write_text(source.read_text().replace("endmodule", ""))
    result = run(folder)
    assert result.returncode != 0
    assert "failures =" not in result.stdout


def test_missing_result_line_fails(tmp_path):
    folder = copy_tree(tmp_path)
    bench = folder / "benches" / "logic" / "reset_tb.sv"
    text = bench.read_text()
    assert 'unknown_outputs = %0d' in text
    bench.write_text(text.replace('unknown_outputs = %0d', 'unknown outputs %0d'))
    result = run(folder)
    assert result.returncode != 0
    assert "unknown_outputs" in result.stderr
