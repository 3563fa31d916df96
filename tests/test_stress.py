import struct
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import stress  # noqa: E402
from decks import BenchFailure  # noqa: E402

CELLS = (ROOT / "tests" / "cases" / "stress_cells.sp").read_text()


# NETLIST

def test_logical_lines_join_and_strip():
    lines = stress.logical_lines(CELLS)
    assert "xmtop b en vss vss sg13_lv_nmos w=1u l=0.13u ng=1" in lines
    assert not any(line.startswith("*") for line in lines)


def test_flatten_names_every_thin_device():
    subcircuits = stress.read_subcircuits([CELLS])
    devices, leaves = stress.flatten(subcircuits, "top_cell", "xdut", ["pin_a", "pin_b", "en", "vdd", "0"])
    found = {name: nodes for name, nodes, _ in devices}
    assert set(found) == {"xdut.xinv.xn0", "xdut.xinv.xp0", "xdut.xleaf.xvar", "xdut.xmtop"}
    assert found["xdut.xinv.xn0"] == ["xdut.mid", "pin_a", "0", "0"]
    assert found["xdut.xinv.xp0"] == ["xdut.mid", "pin_a", "vdd", "vdd"]
    assert found["xdut.xleaf.xvar"] == ["pin_b", "en", "xdut.mid", "0"]
    assert leaves == {"cap_cmim", "sg13_hv_nmos", "rppd"}


def test_flatten_port_mismatch_fails():
    broken = CELLS.replace("xinv mid a vdd vss kit_inv", "xinv mid a vdd kit_inv")
    with pytest.raises(BenchFailure):
        stress.flatten(stress.read_subcircuits([broken]), "top_cell", "xdut", ["a", "b", "en", "vdd", "0"])


# RAW FILE AND JUDGEMENT

def write_raw(path, names, rows, points=None):
    header = ["Title: stress test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points if points is not None else len(rows)}",
              "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    blob = ("\n".join(header) + "\nBinary:\n").encode()
    blob += b"".join(struct.pack("<%dd" % len(row), *row) for row in rows)
    path.write_bytes(blob)


def test_read_raw_round_trip(tmp_path):
    rows = [[0.0, 1.0, 2.0], [1e-9, 1.5, -0.1]]
    write_raw(tmp_path / "a.raw", ["time", "v(n1)", "v(xdut.n2)"], rows)
    names, data = stress.read_raw(tmp_path / "a.raw")
    assert [stress.vector_name(name) for name in names] == ["time", "n1", "xdut.n2"]
    assert np.array_equal(data, np.array(rows))


def test_read_raw_short_file_fails(tmp_path):
    write_raw(tmp_path / "b.raw", ["time", "v(n1)"], [[0.0, 1.0]], points=3)
    with pytest.raises(BenchFailure):
        stress.read_raw(tmp_path / "b.raw")


def test_judge_takes_largest_pair_at_any_time():
    time = np.linspace(0, 1e-9, 200)
    drain = np.full(time.size, 1.2)
    gate = np.zeros(time.size)
    gate[120] = -0.1                                   # a dip below ground while the drain is high
    data = np.column_stack([time, drain, gate])
    devices = [("xdut.xm1", ["d", "g", "0", "0"], "sg13_lv_nmos")]
    result = stress.judge(["time", "d", "g"], data, devices)[0]
    assert result["max_v"] == pytest.approx(1.3)
    assert (result["high"], result["low"]) == ("drain", "gate")
    assert result["time_s"] == pytest.approx(time[120])


def test_judge_missing_node_fails():
    data = np.column_stack([np.linspace(0, 1e-9, 200), np.zeros(200)])
    with pytest.raises(BenchFailure):
        stress.judge(["time", "d"], data, [("xdut.xm1", ["d", "g", "0", "0"], "sg13_lv_nmos")])
