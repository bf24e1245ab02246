import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "post"))

from frames import BenchDataError  # noqa: E402
from stress import Device, edges, flatten, judged, read_raw, subcircuits, worst  # noqa: E402

CELL = """
.subckt driver IN OUT VDD VSS
xp OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ pull-up
xn OUT IN VSS VSS sky130_fd_pr__nfet_01v8
+ w=0.5 l=0.15
.ends driver

.subckt block A B VDD VSS
* two drivers in a row
xfirst A MIDDLE VDD VSS driver
xsecond MIDDLE B VDD VSS driver
xcap A B sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xswitch A G B VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
.ends block
"""


def test_subcircuits_reads_devices_and_instances():
    library = subcircuits(CELL)
    assert library["driver"].ports == ["in", "out", "vdd", "vss"]
    assert library["driver"].devices == [("xp", "p", ["out", "in", "vdd", "vdd"]), ("xn", "n", ["out", "in", "vss", "vss"])]
    assert [name for name, *_ in library["block"].devices] == ["xswitch"]
    assert library["block"].instances == [("xfirst", "driver", ["a", "middle", "vdd", "vss"]),
                                          ("xsecond", "driver", ["middle", "b", "vdd", "vss"])]


def test_subcircuits_refuses_broken_text():
    with pytest.raises(BenchDataError):
        subcircuits(".subckt open A\nxn A A A A sky130_fd_pr__nfet_01v8 w=1 l=1\n")
    with pytest.raises(BenchDataError):
        subcircuits(".subckt three A\nxn A A A sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n")


def test_flatten_names_nodes_as_the_simulator_does():
    library = subcircuits(CELL)
    hierarchical = flatten(library, "block", "xadc.xb.", ["xadc.in", "xadc.out", "vdda", "0"])
    names = {device.name: device for device in hierarchical}
    assert names["xadc.xb.xfirst.xp"].drain == "xadc.xb.middle"
    assert names["xadc.xb.xfirst.xp"].body == "vdda"
    assert names["xadc.xb.xsecond.xn"].source == "0"
    assert names["xadc.xb.xswitch"].gate == "xadc.xb.g"
    flat = flatten(library, "block", "xadc.xb.", ["xadc.in", "xadc.out", "vdda", "0"], flat_below=True)
    assert {device.name for device in flat} >= {"xadc.xb.xfirst_xp", "xadc.xb.xsecond_xn"}
    with pytest.raises(BenchDataError):
        flatten(library, "block", "x.", ["a", "b", "c"])


def two_devices():
    return [Device("first", "n", "d1", "g1", "0", "0"), Device("second", "p", "d2", "g2", "vdd", "vdd")]


def test_worst_finds_the_largest_pair_in_either_order():
    time = np.linspace(0, 10e-9, 11)
    columns = {"d1": np.full(11, 1.0), "g1": np.zeros(11), "d2": np.full(11, 1.8), "g2": np.zeros(11),
               "vdd": np.full(11, 1.8)}
    columns["g1"][4] = -1.1  # gate below ground: 2.1 V from the drain
    keep = np.ones(11, bool)
    for order in (two_devices(), two_devices()[::-1]):
        stress, forward = worst(order, columns, time, keep)
        assert stress[:3] == (pytest.approx(2.1), "first", "dg")
        assert stress[3] == pytest.approx(4e-9)
        assert forward[0] == pytest.approx(0.0)


def test_worst_signs_junctions_by_device_kind():
    time = np.linspace(0, 4e-9, 5)
    columns = {"d1": np.array([0, -0.4, 0, 0, 0.0]), "g1": np.zeros(5), "d2": np.array([1.8, 1.8, 2.3, 1.8, 1.8]),
               "g2": np.zeros(5), "vdd": np.full(5, 1.8)}
    stress, forward = worst(two_devices(), columns, time, np.ones(5, bool))
    assert forward[:3] == (pytest.approx(0.5), "second", "db")
    columns["d2"][2] = 1.8
    stress, forward = worst(two_devices(), columns, time, np.ones(5, bool))
    assert forward[:3] == (pytest.approx(0.4), "first", "db")


def test_worst_skips_the_guarded_samples_and_fails_on_missing_data():
    time = np.linspace(0, 4e-9, 5)
    columns = {"d1": np.array([0, 0, 2.5, 0, 0.0]), "g1": np.zeros(5), "d2": np.full(5, 1.8), "g2": np.zeros(5),
               "vdd": np.full(5, 1.8)}
    keep = np.array([True, True, False, True, True])
    assert worst(two_devices(), columns, time, keep)[0][0] == pytest.approx(1.8)
    with pytest.raises(BenchDataError):
        worst(two_devices(), columns, time, np.zeros(5, bool))
    del columns["g2"]
    with pytest.raises(BenchDataError):
        worst(two_devices(), columns, time, keep)


def test_edges_and_guard_windows():
    time = np.arange(0, 100e-9, 0.5e-9)
    clock = np.where((time % 40e-9) < 20e-9, 1.8, 0.0)
    found = edges(time, clock, 0.9)
    assert list(np.round(found * 1e9, 3)) == [20.0, 40.0, 60.0, 80.0]
    keep = judged(time, found, 10e-9, guard_ns=3.0)
    assert not keep[time < 10e-9].any()
    assert not keep[(time >= 40e-9) & (time < 43e-9)].any()
    assert keep[(time >= 43e-9) & (time < 60e-9)].all()


def write_raw(path, names, rows, points=None):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
              f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.asarray(rows, "<f8").tobytes())


def test_read_raw(tmp_path):
    write_raw(tmp_path / "good.raw", ["time", "v(xadc.a)", "v(B)"], [[0, 1, 2], [1e-9, 3, 4]])
    columns = read_raw(tmp_path / "good.raw")
    assert list(columns["xadc.a"]) == [1, 3]
    assert list(columns["b"]) == [2, 4]
    write_raw(tmp_path / "short.raw", ["time", "v(a)"], [[0, 1]], points=2)
    with pytest.raises(BenchDataError):
        read_raw(tmp_path / "short.raw")
    (tmp_path / "text.raw").write_text("Title: x\nValues:\n0 0\n")
    with pytest.raises(BenchDataError):
        read_raw(tmp_path / "text.raw")
    with pytest.raises(BenchDataError):
        read_raw(tmp_path / "missing.raw")
