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


def run(folder):
    return subprocess.run([str(folder / "benches" / "logic" / "run.sh")], cwd=folder, capture_output=True,
                          text=True, timeout=300, env=without_signoff_dir())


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
