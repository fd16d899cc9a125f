import re

import numpy as np
import pytest

from pathlib import Path

from benches import power_down
from measure import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"

VDD, VDD_LV = 2.5, 1.2
TIME = np.arange(0, 1610e-9 + 1e-15, 0.5e-9)
REVERSE_TIME = np.arange(0, 850e-9 + 1e-15, 0.5e-9)


def level(time, windows_up):
    """1 inside any of the (start, stop) spans in ns, else 0."""
    values = np.zeros_like(time)
    for start, stop in windows_up:
        values[(time >= start * 1e-9) & (time <= stop * 1e-9)] = 1.0
    return values


def bench_runs(currents=None):
    """Waveforms that follow both decks, with a constant current in each window."""
    main = {
        "time": TIME,
        "v(vdd)": VDD * level(TIME, [(250, 1610)]),
        "v(vdd_lv)": VDD_LV * level(TIME, [(650, 1100)]),
        "v(pd)": VDD_LV * level(TIME, [(826, 1100)]),
        "v(rst_n)": VDD_LV * level(TIME, [(851, 1100)]),
        "v(core_on)": np.zeros_like(TIME),
        "v(clk)": VDD_LV * ((TIME % 25e-9) > 12.5e-9) * level(TIME, [(925, 1040), (1475, 1615)]),
    }
    reverse = {
        "time": REVERSE_TIME,
        "v(vdd)": VDD * level(REVERSE_TIME, [(550, 850)]),
        "v(vdd_lv)": VDD_LV * level(REVERSE_TIME, [(250, 850)]),
        "v(pd)": np.zeros_like(REVERSE_TIME),
        "v(rst_n)": np.zeros_like(REVERSE_TIME),
        "v(core_on)": np.zeros_like(REVERSE_TIME),
        "v(clk)": np.zeros_like(REVERSE_TIME),
    }
    runs = {"power_down": main, "power_down_lv_first": reverse}
    for waves in runs.values():
        for probe in power_down.PROBES:
            waves[probe] = np.zeros_like(waves["time"])
    for (probe, name), value in (currents or {}).items():
        deck, (start, stop), _ = power_down.WINDOWS[name]
        runs[deck][probe] += value * level(runs[deck]["time"], [(start - 10, stop + 10)])
    return runs


def test_window_average_known_answers():
    time = np.linspace(0, 100e-9, 1001)
    ripple = 2e-6 + 1e-6 * np.sin(2 * np.pi * time / 25e-9)
    assert power_down.window_average(time, ripple, 0, 100e-9) == pytest.approx(2e-6, rel=1e-4)
    assert power_down.window_average(time, time, 10e-9, 30e-9) == pytest.approx(20e-9)
    with pytest.raises(MeasurementError, match="outside"):
        power_down.window_average(time, time, 50e-9, 120e-9)


def test_power_down_current_sums_every_source():
    currents = {("i(vprobe_vdd)", "pd_high"): 0.3e-6, ("i(vprobe_lv)", "pd_high"): 0.2e-6,
                ("i(vprobe_logic)", "pd_high"): 0.1e-6, ("i(vprobe_iref)", "pd_high"): -0.15e-6}
    results = power_down.figures(bench_runs(currents), VDD, VDD_LV)
    assert results["pd_high_current_ua"] == pytest.approx(0.75, rel=1e-3)
    assert results["pd_logic_current_ua"] == pytest.approx(0.1, rel=1e-3)
    assert results["pd_current_ua"] == pytest.approx(0.75, rel=1e-3)


@pytest.mark.parametrize("larger, smaller", [("pd_high", "lv_removed"), ("lv_removed", "pd_high"),
                                             ("vdd_first", "pd_high")])
def test_power_down_current_takes_the_larger_state(larger, smaller):
    currents = {("i(vprobe_vdd)", larger): 0.9e-6, ("i(vprobe_vdd)", smaller): 0.4e-6}
    results = power_down.figures(bench_runs(currents), VDD, VDD_LV)
    assert results["pd_current_ua"] == pytest.approx(0.9, rel=1e-3)
    assert results[f"{smaller}_current_ua"] == pytest.approx(0.4, rel=1e-3)


@pytest.mark.parametrize("larger, smaller", [("both_up", "lv_first"), ("lv_first", "both_up")])
def test_startup_current_takes_the_larger_ramp(larger, smaller):
    currents = {("i(vprobe_vdd)", larger): 3e-6, ("i(vprobe_vdd)", smaller): 1e-6}
    assert power_down.figures(bench_runs(currents), VDD, VDD_LV)["startup_current_ua"] == pytest.approx(3, rel=1e-3)


def test_stopped_clock_fails():
    runs = bench_runs()
    runs["power_down"]["v(clk)"] = np.zeros_like(TIME)
    with pytest.raises(MeasurementError, match="clk does not run"):
        power_down.figures(runs, VDD, VDD_LV)


def test_supply_out_of_place_fails():
    runs = bench_runs()
    runs["power_down"]["v(vdd_lv)"] = VDD_LV * level(TIME, [(650, 1610)])
    with pytest.raises(MeasurementError, match="lv_removed: vdd_lv is not down"):
        power_down.figures(runs, VDD, VDD_LV)
    runs = bench_runs()
    runs["power_down_lv_first"]["v(vdd)"] = np.zeros_like(REVERSE_TIME)
    with pytest.raises(MeasurementError, match="lv_first: vdd is not up"):
        power_down.figures(runs, VDD, VDD_LV)


def test_released_reset_before_pd_fails():
    runs = bench_runs()
    runs["power_down"]["v(rst_n)"] = VDD_LV * level(TIME, [(651, 1100)])
    with pytest.raises(MeasurementError, match="both_up: rst_n is not down"):
        power_down.figures(runs, VDD, VDD_LV)


def test_decks_share_one_core_line(tmp_path):
    decks = power_down.DECKS
    listed = power_down.listed_devices(decks, CASES / "devices_core.sp")
    assert {device.name for device in listed} >= {"xdut.xcore.xq1", "xdut.xcore.xm2", "xdut.xcore.xs"}
    other = tmp_path / "other.sp"
    other.write_text(decks[0].read_text().replace("xdut rfin rfout iref_pin", "xdut rfout rfin iref_pin"))
    with pytest.raises(MeasurementError, match="differently"):
        power_down.listed_devices([decks[0], other], CASES / "devices_core.sp")


def test_corner_value_takes_the_last(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib x\n.param vdd=2.5\n.temp 27\n.param vdd=2.25\n")
    assert power_down.corner_value(header, "vdd") == 2.25
    with pytest.raises(MeasurementError, match="vdd_lv"):
        power_down.corner_value(header, "vdd_lv")


def test_with_setting_replaces_options_and_step(tmp_path):
    deck = tmp_path / "power_down.sp"
    deck.write_text("title\n.options method=gear klu rshunt=1e12\n.control\ntran 100p 1460n 0 0.5n\n.endc\n.end\n")
    power_down.with_setting(deck, (".options method=gear reltol=1e-4 sparse rshunt=1e12", "2n"))
    lines = deck.read_text().splitlines()
    assert lines[1] == ".options method=gear reltol=1e-4 sparse rshunt=1e12"
    assert lines[3] == "tran 100p 1460n 0 2n"


def test_with_setting_needs_one_options_line(tmp_path):
    deck = tmp_path / "power_down.sp"
    deck.write_text("title\n.control\ntran 100p 1460n 0 0.5n\n.endc\n.end\n")
    with pytest.raises(MeasurementError, match="0 options lines"):
        power_down.with_setting(deck, (".options klu", "2n"))


def test_run_with_settings_falls_back(tmp_path, monkeypatch, capsys):
    source = "title\n.options method=gear klu rshunt=1e12\n.control\ntran 100p 1460n 0 2n\n.endc\n.end\n"
    seen = []

    def make_deck():
        deck = tmp_path / "deck.sp"
        deck.write_text(source)
        return deck

    def fake_run(deck, outputs):
        seen.append(deck.read_text().splitlines()[1])
        if "klu" in seen[-1]:
            raise MeasurementError("Transient op failed")

    monkeypatch.setattr(power_down, "run_ngspice", fake_run)
    settings = [None, (".options method=gear klu rshunt=1e10", "2n"), (".options method=gear sparse", "1n")]
    deck = power_down.run_with_settings(make_deck, ["deck.raw"], settings, "bench")
    assert seen == [".options method=gear klu rshunt=1e12", ".options method=gear klu rshunt=1e10",
                    ".options method=gear sparse"]
    assert deck.read_text().splitlines()[3] == "tran 100p 1460n 0 1n"
    assert "bench ran with setting 3" in capsys.readouterr().err
    def always_fails(deck, outputs):
        raise MeasurementError(f"failed {len(seen)}")

    monkeypatch.setattr(power_down, "run_ngspice", always_fails)
    with pytest.raises(MeasurementError, match=re.escape("failed 3 | failed 3 | failed 3")):
        power_down.run_with_settings(make_deck, ["deck.raw"], settings, "bench")
