import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import MeasurementError
from measure import devices

CASES = Path(__file__).resolve().parent / "cases"
TOP = ["xdut rfin rfout vss pair"]


def flat(lines=TOP, paths=(CASES / "devices_top.sp",)):
    return devices.flat_devices(list(paths), lines)


def test_hierarchy_names_nodes_as_ngspice():
    listed = {device.name: device for device in flat()}
    assert sorted(listed) == sorted(f"xdut.{unit}.{device}" for unit in ("x1", "x2") for device in ("xm1", "xm2", "xq1"))
    assert listed["xdut.x1.xm1"] == devices.Device("xdut.x1.xm1", "lv", ("rfin", "xdut.mid", "rfout", "vss"))
    assert listed["xdut.x2.xm2"].nodes == ("xdut.inner", "rfin", "xdut.x2.inside", "vss")
    assert listed["xdut.x2.xq1"].kind == "npn"
    assert listed["xdut.x1.xm2"].kind == "hv"


def test_ground_names_map_to_node_zero():
    listed = flat(["xdut rfin rfout 0 pair"])
    assert all(device.nodes[3] == "0" for device in listed)
    assert "0" not in devices.saved_nodes(listed)


def test_gnd_is_ground_even_as_a_port(tmp_path):
    # ngspice ties a net named gnd to node 0 inside a subcircuit too
    netlist = tmp_path / "gnd.sp"
    netlist.write_text((CASES / "devices_top.sp").read_text().replace(" sub", " gnd"))
    assert all(device.nodes[3] == "0" for device in flat(paths=[netlist]))


def test_unknown_model_fails(tmp_path):
    netlist = tmp_path / "bad.sp"
    netlist.write_text((CASES / "devices_top.sp").read_text().replace("rppd", "rppx"))
    with pytest.raises(MeasurementError, match="rppx"):
        flat(paths=[netlist])


def test_short_device_line_fails(tmp_path):
    netlist = tmp_path / "bad.sp"
    netlist.write_text((CASES / "devices_top.sp").read_text().replace("XQ1 a b c vss npn13G2", "XQ1 a b npn13G2"))
    with pytest.raises(MeasurementError, match="takes 4 nodes"):
        flat(paths=[netlist])


def test_port_count_mismatch_fails():
    with pytest.raises(MeasurementError, match="ports"):
        flat(["xdut rfin vss pair"])


def test_missing_class_fails(tmp_path):
    netlist = tmp_path / "lv_only.sp"
    netlist.write_text(".subckt only a b\nxm1 a b a b sg13_lv_nmos\n.ends\n")
    with pytest.raises(MeasurementError, match="no device of class"):
        devices.flat_devices([netlist], ["x1 p q only"])


def test_missing_netlist_and_open_subckt_fail(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        flat(paths=[tmp_path / "absent.sp"])
    netlist = tmp_path / "open.sp"
    netlist.write_text(".subckt pair a b c\nxm1 a b c c sg13_lv_nmos\n")
    with pytest.raises(MeasurementError, match="no .ends"):
        flat(paths=[netlist])


TIME = np.linspace(0, 10e-9, 1001)


def waves(**nodes):
    result = {"time": TIME}
    for name, vector in nodes.items():
        result[f"v({name})"] = vector
    return result


def mos(name, kind, nodes):
    return devices.Device(name, kind, nodes)


def npn(name, nodes=("c", "b", "e", "0")):
    return devices.Device(name, "npn", nodes)


def test_peaks_pick_the_larger_device_in_both_orders():
    swing = np.sin(2 * np.pi * 1e9 * TIME)
    data = waves(d=0.9 + 0.6 * swing, g=np.full_like(TIME, 1.2), x=2.0 + 1.5 * swing, c=np.full_like(TIME, 1.0),
                 b=np.full_like(TIME, 0.8), e=np.zeros_like(TIME))
    small = mos("small", "lv", ("d", "g", "0", "0"))
    large = mos("large", "lv", ("x", "g", "0", "0"))
    hv = mos("hv", "hv", ("x", "0", "0", "0"))
    for order in ([small, large], [large, small]):
        peaks = devices.device_peaks(order + [hv, npn("q")], data)
        assert peaks["lv_max_v"].device == "large"
        assert peaks["lv_max_v"].value == pytest.approx(3.5, abs=1e-3)
        assert peaks["lv_max_v"].terminals in ("d-s", "d-b")
        assert peaks["lv_max_v"].time == pytest.approx(0.25e-9, abs=2e-11)
        assert peaks["hv_max_v"].value == pytest.approx(3.5, abs=1e-3)


def test_mos_voltage_counts_either_sign():
    data = waves(d=np.full_like(TIME, -1.7), c=np.full_like(TIME, 1.0), b=np.full_like(TIME, 0.8),
                 e=np.zeros_like(TIME))
    peaks = devices.device_peaks([mos("m", "lv", ("d", "0", "0", "0")), mos("h", "hv", ("0", "0", "0", "0")),
                                  npn("q")], data)
    assert peaks["lv_max_v"].value == pytest.approx(1.7)


def test_npn_figures_take_their_own_sign():
    ramp = TIME / TIME[-1]
    data = waves(c=1.4 * ramp, b=0.3 - 1.1 * ramp, e=np.full_like(TIME, 0.2), m=np.zeros_like(TIME))
    peaks = devices.device_peaks([npn("q"), mos("m", "lv", ("m", "m", "m", "m")),
                                  mos("h", "hv", ("m", "m", "m", "m"))], data)
    assert peaks["vce_max_v"].value == pytest.approx(1.2)
    assert peaks["vbe_reverse_max_v"].value == pytest.approx(1.0)
    assert peaks["vbe_reverse_max_v"].time == pytest.approx(TIME[-1])
    assert peaks["vcb_max_v"].value == pytest.approx(2.2)

    # emitter below the base is forward bias, which the reverse figure leaves at its smallest
    data["v(e)"] = np.full_like(TIME, -5.0)
    assert devices.device_peaks([npn("q"), mos("m", "lv", ("m",) * 4), mos("h", "hv", ("m",) * 4)],
                                data)["vbe_reverse_max_v"].value < 0


def test_window_limits_the_peak():
    data = waves(d=np.where(TIME < 5e-9, 3.0, 1.0), m=np.zeros_like(TIME))
    listed = [mos("m", "lv", ("d", "m", "m", "m")), mos("h", "hv", ("m",) * 4), npn("q", ("m",) * 4)]
    assert devices.device_peaks(listed, data, 6e-9, 10e-9)["lv_max_v"].value == pytest.approx(1.0)
    with pytest.raises(MeasurementError, match="fewer than two"):
        devices.device_peaks(listed, data, 20e-9, 30e-9)


def test_missing_node_fails():
    with pytest.raises(MeasurementError, match=r"v\(g\)"):
        devices.device_peaks([mos("m", "lv", ("d", "g", "0", "0"))], waves(d=np.zeros_like(TIME)))


def write_raw(path, names, table, points=None, tail=b""):
    head = (f"Title: t\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: {len(names)}\n"
            f"No. Points: {points if points is not None else len(table)}\nVariables:\n")
    head += "".join(f"\t{index}\t{name}\tvoltage\n" for index, name in enumerate(names)) + "Binary:\n"
    path.write_bytes(head.encode() + np.asarray(table, dtype="<f8").tobytes() + tail)
    return path


def test_raw_by_name(tmp_path):
    table = [[0, 1.0, -1.0], [1e-9, 2.0, -2.0], [2e-9, 3.0, -3.0]]
    data = devices.read_raw(write_raw(tmp_path / "a.raw", ["time", "v(A)", "i(vprobe)"], table))
    assert np.allclose(data["v(a)"], [1, 2, 3])
    assert np.allclose(data["i(vprobe)"], [-1, -2, -3])


def test_raw_cut_short_or_missing_fails(tmp_path):
    table = [[0, 1.0], [1e-9, 2.0], [2e-9, 3.0]]
    with pytest.raises(MeasurementError, match="bytes"):
        devices.read_raw(write_raw(tmp_path / "a.raw", ["time", "v(a)"], table, points=4))
    with pytest.raises(MeasurementError, match="bytes"):
        devices.read_raw(write_raw(tmp_path / "b.raw", ["time", "v(a)"], table, tail=b"\0"))
    (tmp_path / "c.raw").write_text("Title: t\nNo. Variables: 2\n")
    with pytest.raises(MeasurementError, match="not a binary raw"):
        devices.read_raw(tmp_path / "c.raw")
    with pytest.raises(MeasurementError, match="cannot read"):
        devices.read_raw(tmp_path / "absent.raw")


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_raw_from_ngspice(tmp_path):
    (tmp_path / "divider.sp").write_text(
        "divider\nv1 a 0 sin(0 1 1meg)\nr1 a b 1k\nr2 b 0 1k\n"
        ".control\nset filetype=binary\ntran 10n 1u\nwrite divider.raw v(a) v(b)\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", "divider.sp"], cwd=tmp_path, capture_output=True, check=True)
    data = devices.read_raw(tmp_path / "divider.raw")
    assert np.allclose(data["v(b)"], data["v(a)"] / 2)
    assert data["time"][np.argmax(data["v(a)"])] == pytest.approx(250e-9, abs=11e-9)
    assert np.max(data["v(a)"]) == pytest.approx(1.0, abs=2e-3)


def test_describe_names_device_nodes_and_time():
    peak = devices.Peak("hv_max_v", 3.9, 3.63, "xdut.xcore.x5", "s-b", 30.18e-9, ("col", "vcas", "tank", "0"))
    assert devices.describe(peak) == ("hv_max_v 3.900 V against 3.63 V: xdut.xcore.x5 s-b (col vcas tank 0) "
                                      "at 30.180 ns")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_largest_over_runs_in_both_orders(order):
    runs = [{"hv_max_v": devices.Peak("hv_max_v", value, 3.63, name, "d-b", 1e-9)}
            for value, name in ((2.0, "first"), (3.0, "second"))]
    result = devices.largest([runs[index] for index in order])
    assert result["hv_max_v"].device == "second"
    with pytest.raises(MeasurementError, match="no run"):
        devices.largest([])
