import shutil
from pathlib import Path

import pytest

from doc import datasheet

CASES = Path(__file__).resolve().parent / "cases"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def values():
    return datasheet.read_values([CASES / "datasheet_values.csv"], CORNERS)


def test_least_typical_greatest_over_corners():
    figures = values()
    assert datasheet.over_corners(figures["s21_hg"], CORNERS, low=11) == (14.81, 16.39, 17.68)
    assert datasheet.over_corners(figures["nf_hg"], CORNERS, high=3.8) == (1.17, 1.72, 2.44)

    # the order of the corners does not move the typical figure
    assert datasheet.over_corners(figures["s21_hg"], CORNERS[::-1], low=11) == (14.81, 16.39, 17.68)


def test_missing_corner():
    figures = [value for value in values()["s21_hg"] if value.corner != "ff_hot"]
    with pytest.raises(datasheet.DatasheetError, match="no value at ff_hot"):
        datasheet.over_corners(figures, CORNERS, low=11)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_either_order(order):
    spread = [16.65, 15.84, 16.85][::order]
    assert datasheet.worst_against(spread, low=11) == 15.84
    assert datasheet.worst_against(spread, high=20) == 16.85

    # both limits: the value with the least margin
    assert datasheet.worst_against([-3.3, -0.4, -5.1][::order], low=-6, high=0) == -0.4
    assert datasheet.worst_against([-3.3, -0.9, -5.6][::order], low=-6, high=0) == -5.6


def test_mismatch_at_its_own_corner():
    figures = values()
    row = {"name": "s21_hg_mismatch", "figure": "sparam_hg.s21_db", "min": 11, "samples": 3}
    assert datasheet.mismatch_worst(row, figures["s21_hg_mismatch"]) == (15.84, 3)

    row = {"name": "nf_hg_mismatch", "figure": "noise_hg.nf_db", "max": 3.8, "samples": 3}
    assert datasheet.mismatch_worst(row, figures["nf_hg_mismatch"]) == (1.76, 3)

    row = {"name": "s21_hg_mismatch", "figure": "sparam_hg.s21_db", "min": 11, "samples": 30}
    with pytest.raises(datasheet.DatasheetError, match="3 samples at tt"):
        datasheet.mismatch_worst(row, figures["s21_hg_mismatch"])


def test_missing_and_garbled_values(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no such file"):
        datasheet.read_values([tmp_path / "values.csv"], CORNERS)

    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ns21_hg,tt,high,dB,configured\n")
    with pytest.raises(datasheet.DatasheetError, match="values.csv:2: value 'high' is not a number"):
        datasheet.read_values([path], CORNERS)

    path.write_text("row,where,value,unit,netlist\ns21_hg,nokit_corner,16.4,dB,configured\n")
    with pytest.raises(datasheet.DatasheetError, match="names no corner"):
        datasheet.read_values([path], CORNERS)

    shutil.copy(CASES / "datasheet_values.csv", tmp_path / "again.csv")
    with pytest.raises(datasheet.DatasheetError, match="given again"):
        datasheet.read_values([CASES / "datasheet_values.csv", tmp_path / "again.csv"], CORNERS)


def test_summary(tmp_path):
    summary = datasheet.read_summary_file(CASES / "datasheet_summary.csv", CORNERS)
    assert summary[("model", "high", 5.5, "ss_cold")] == (-13.2, -2.0)
    assert summary[("transistors", "high", 5.5, "tt")] == (-10.6, None)

    # the low-gain transistor sweep may end short of 1 dB
    assert summary[("transistors", "low", 5.5, "tt")] == (None, None)

    lines = (CASES / "datasheet_summary.csv").read_text().splitlines()
    (tmp_path / "summary.csv").write_text("\n".join(line for line in lines if not line.startswith("ss_hot,low")))
    with pytest.raises(datasheet.DatasheetError, match="low, 5.5 GHz lack ss_hot"):
        datasheet.read_summary(tmp_path, CORNERS)

    (tmp_path / "summary.csv").write_text("\n".join(line.replace("-12.7,", ",") for line in lines))
    with pytest.raises(datasheet.DatasheetError, match="p1db_dbm '' is not a number"):
        datasheet.read_summary(tmp_path, CORNERS)


def test_missing_sweeps(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="model_sweeps.csv: no such file; run make sweeps"):
        datasheet.read_sweeps(tmp_path, CORNERS)
    with pytest.raises(datasheet.DatasheetError, match="summary.csv: no such file; run make sweeps"):
        datasheet.read_summary(tmp_path, CORNERS)


def test_missing_run_fails(tmp_path, capsys):
    assert datasheet.main(["--run", "test", "--signoff", str(tmp_path), "--out", str(tmp_path / "out")]) == 1
    assert "no spec folder" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_number_text():
    assert datasheet.number(-2.4e-9, 1) == "0.0"
    assert datasheet.number(-13.853, 1) == "-13.9"
    assert datasheet.number(float("inf"), 2) == "infinite"
    assert datasheet.number(None, 2) == ""


def overdrive_record(path, corners, scale=0.5):
    lines = ["corner,mode,figure,value_v,limit_v,device,terminals,time_ns"]
    limits = {"lv_max_v": 1.5, "hv_max_v": 3.63, "vce_max_v": 1.5, "vbe_reverse_max_v": 1.0, "vcb_max_v": 3.8}
    for corner in corners:
        for mode in ("high_gain", "off"):
            for figure, limit in limits.items():
                value = limit * (scale * 3 if (corner, mode, figure) == ("ff_cold", "high_gain", "hv_max_v") else scale)
                lines.append(f"{corner},{mode},{figure},{value:.4f},{limit},xdut.xcore.xamp.xm3,d-b,31.0")
    path.write_text("\n".join(lines) + "\n")


def test_overdrive_maxima_names_the_class_over_its_limit(tmp_path):
    corners = ["tt", "ff_cold"]
    overdrive_record(tmp_path / "record.csv", corners)
    rows, modes = datasheet.overdrive_maxima(tmp_path / "record.csv", corners)
    assert modes == ["high_gain", "off"]
    hv = next(row for row in rows if row[0].startswith("sg13_hv"))
    assert hv[3] == "ff_cold, high gain" and hv[5] == "over"
    assert all(row[5] == "within" for row in rows if row is not hv)


def test_overdrive_record_lacking_a_corner_fails(tmp_path):
    overdrive_record(tmp_path / "record.csv", ["tt"])
    with pytest.raises(datasheet.DatasheetError, match="lacks corners"):
        datasheet.overdrive_maxima(tmp_path / "record.csv", ["tt", "ff_cold"])
