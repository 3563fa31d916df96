import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "bench"))

import power  # noqa: E402
from decks import BenchFailure  # noqa: E402

ORDER = ["fine1", "fine0", "lock"]


def netlist():
    return power.Netlist(CASES / "power_netlist.json")


def record():
    return (CASES / "power_record.txt").read_text()


# GATE-LEVEL RECORD

def test_record_windows_and_counts():
    windows = power.parse_record(record(), ORDER + ["spare"])
    locked = windows["locked"]
    assert locked["start"] == pytest.approx(41.208333334e-6)
    assert locked["end"] == pytest.approx(41.215e-6)
    assert locked["codes"] == (26, 168, 2)
    assert locked["toggles"]["cell_4"] == 3
    assert len(locked["inputs"]) == 5
    assert windows["standby"]["toggles"]["cell_0"] == 0


def test_record_wrong_width_fails():
    with pytest.raises(BenchFailure, match="vector"):
        power.parse_record(record(), ORDER)


def test_record_without_lock_fails():
    with pytest.raises(BenchFailure, match="did not lock"):
        power.parse_record(record().replace("lock 41000000.000", "no lock"), ORDER + ["spare"])


def test_record_missing_window_fails():
    text = record()
    with pytest.raises(BenchFailure, match="standby"):
        power.parse_record(text[:text.index("window standby")] + "done\n", ORDER + ["spare"])


def test_record_unknown_line_fails():
    with pytest.raises(BenchFailure, match="unknown line"):
        power.parse_record(record().replace("done", "stray 1\ndone"), ORDER + ["spare"])


def test_record_without_end_fails():
    with pytest.raises(BenchFailure, match="did not finish"):
        power.parse_record(record().replace("done", ""), ORDER + ["spare"])


# NETLIST AND LIBERTY

def test_netlist_ports_share_a_net():
    cells = netlist()
    assert cells.names[7] == "fine1"
    assert cells.labels["lock"] == cells.labels["fine1"] == 7
    assert cells.public[3] == "up"


def test_buffer_trees_keep_fanout_and_depth():
    cells = netlist()
    added = cells.buffer_trees(limit=2)
    sinks = cells.sinks()
    # ref_clk feeds three pins, split over two buffers so every pin sits one buffer down
    assert added == 2
    assert all(len(pins) <= 2 for bit, pins in sinks.items() if bit not in ("0", "1"))
    trees = [cell for name, cell in cells.cells.items() if name.startswith("tree_")]
    assert [tree["pins"]["A"] for tree in trees] == [2, 2]
    assert sorted(pin for tree in trees for pin in sinks[tree["pins"]["X"]]) == [
        ("cell_1", "CLK"), ("cell_2", "CLK"), ("cell_4", "A")]


def test_wire_load_by_area():
    name, capacitance, points, slope = power.wire_load(CASES / "power_cells.lib", 5000)
    assert name == "large"
    assert capacitance == pytest.approx(0.3e-15)
    assert points == [(1, 20.0), (5, 100.0), (20, 500.0)]
    assert slope == 25


def test_wire_capacitance_between_and_beyond_points():
    model = power.wire_load(CASES / "power_cells.lib", 500)
    assert power.wire_capacitance(model, 0) == pytest.approx(10 * 0.2e-15)
    assert power.wire_capacitance(model, 3) == pytest.approx(30 * 0.2e-15)
    assert power.wire_capacitance(model, 22) == pytest.approx((200 + 2 * 10) * 0.2e-15)


def test_wire_load_outside_every_area_fails():
    with pytest.raises(BenchFailure, match="no wire-load model"):
        power.wire_load(CASES / "power_cells.lib", 1e6)


def test_liberty_cells_pins_and_clock():
    cells = power.liberty_cells(CASES / "power_cells.lib", ["sg13g2_nand2_1", "sg13g2_dfrbpq_1"])
    assert cells["sg13g2_nand2_1"]["inputs"] == {"A": pytest.approx(2.5e-15), "B": pytest.approx(2.5e-15)}
    assert cells["sg13g2_nand2_1"]["outputs"] == {"Y": "!(A*B)"}
    assert cells["sg13g2_dfrbpq_1"]["clock"] == "CLK"


def test_functions_and_sensitising_levels():
    assert power.evaluate("!(A*B)", {"A": 1, "B": 1}) == 0
    assert power.evaluate("(!S*A0)+(S*A1)", {"S": 1, "A0": 0, "A1": 1}) == 1
    assert power.sensitising("!(A*B)", ["A", "B"], "A") == {"B": 1}
    assert power.sensitising("!((A1*A2)+B1)", ["A1", "A2", "B1"], "B1") == {"A1": 0, "A2": 0}
    assert power.sensitising("(A*!A)+B", ["A", "B"], "A") is None


# ADDING

ENERGIES = {"sg13g2_inv_1": {"leakage": 1e-10, "toggle": 2e-15, "clock": 0.0},
            "sg13g2_nand2_1": {"leakage": 2e-10, "toggle": 3e-15, "clock": 0.0},
            "sg13g2_dfrbpq_1": {"leakage": 5e-10, "toggle": 20e-15, "clock": 10e-15}}


def test_net_toggles_from_counts_and_inputs():
    cells = netlist()
    window = power.parse_record(record(), ORDER + ["spare"])["locked"]
    toggles = power.net_toggles(cells, window)
    assert toggles[2] == 3          # ref_clk from the record
    assert toggles[3] == 2          # up from the record
    assert toggles[4] == 2 and toggles[6] == 1 and toggles[9] == 3


def test_tree_buffer_takes_its_input_toggles():
    cells = netlist()
    cells.buffer_trees(limit=2)
    window = power.parse_record(record(), ORDER + ["spare"])["locked"]
    toggles = power.net_toggles(cells, window)
    tree = next(cell for name, cell in cells.cells.items() if name.startswith("tree_"))
    assert toggles[tree["pins"]["X"]] == toggles[2] == 3


def test_logic_power_adds_leakage_clock_and_loads():
    cells = netlist()
    window = power.parse_record(record(), ORDER + ["spare"])["locked"]
    library = power.liberty_cells(CASES / "power_cells.lib", ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_dfrbpq_1"])
    zero = ("none", 0.0, [(1, 0.0), (20, 0.0)], 0.0)
    vdd = 1.2
    found = power.logic_power(cells, window, library, ENERGIES, zero, vdd)
    span = window["end"] - window["start"]
    assert found["leakage"] == pytest.approx((2 * 1e-10 + 2e-10 + 2 * 5e-10) * vdd)
    assert found["clock"] == pytest.approx(2 * (3 / 2) * 10e-15 / span)
    loads = {4: 2e-15, 6: 2e-15 + 2.5e-15, 7: 2.5e-15, 8: 0.0, 9: 0.0}
    energy = (2 * (2e-15 + loads[4] * vdd ** 2 / 2) + 1 * (20e-15 + loads[6] * vdd ** 2 / 2)
              + 1 * (20e-15 + loads[7] * vdd ** 2 / 2) + 2 * 3e-15 + 3 * 2e-15)
    assert found["switching"] == pytest.approx(energy / span)
    assert found["total"] == pytest.approx(found["leakage"] + found["clock"] + found["switching"])
    assert found["clocks"] == {"ref_clk": pytest.approx(found["clock"])}


def test_clock_share_takes_its_tree():
    cells = netlist()
    cells.buffer_trees(limit=2)
    window = power.parse_record(record(), ORDER + ["spare"])["locked"]
    library = power.liberty_cells(CASES / "power_cells.lib",
                                  ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_dfrbpq_1", "sg13g2_buf_2"])
    energies = ENERGIES | {"sg13g2_buf_2": {"leakage": 0.0, "toggle": 4e-15, "clock": 0.0}}
    zero = ("none", 0.0, [(1, 0.0), (20, 0.0)], 0.0)
    found = power.logic_power(cells, window, library, energies, zero, 1.2)
    span = window["end"] - window["start"]
    trees = 3 * (2 * 4e-15 + (2 * 3e-15 + 2e-15) * 1.2 ** 2 / 2)
    assert found["clocks"]["ref_clk"] == pytest.approx(found["clock"] + trees / span)


def test_missing_toggle_count_fails():
    cells = netlist()
    window = power.parse_record(record(), ORDER + ["spare"])["locked"]
    del window["toggles"]["cell_3"]
    with pytest.raises(BenchFailure, match="cell_3"):
        power.net_toggles(cells, window)


def test_contributions_and_table_add_up():
    analog = {group: 1e-3 for group in power.GROUPS}
    table = power.contributions(analog, 2e-3, 1.2)
    assert list(table) == power.CONTRIBUTORS
    assert sum(table.values()) == pytest.approx(len(power.GROUPS) * 1.2 + 2.0)
    lines = power.table_lines(table, table)
    assert lines[-1] == f"| total | {sum(table.values()):.4f} | {sum(table.values()):.4f} |"


# ANALOG TOP

def test_metered_top_moves_supplies_and_legs():
    text = power.metered_top()
    header = text.splitlines()[0].split()
    assert header[:2] == [".subckt", "pll_top_metered"]
    assert "vdd" not in header and "div64" in header and "vdd_dividers" in header
    assert " vdd " not in text
    assert "xcoil tankp tankn vdd_core coil_pi" in text
    assert "xbias iref en amp_en ib_vco ib_div ib_c2c ib_buf ib_amp vpin vdd_bias vss bias" in text
    assert "xdiv tankp tankn ib_div_in d2p d2n vdd_dividers vss cml_div2" in text
    assert power.metered_instance().split()[-1] == "pll_top_metered"


def test_metered_top_keeps_continued_ports():
    text = (CASES / "power_top.sp").read_text()
    for group, instances in power.GROUPS.items():
        for instance in instances:
            if instance not in text:
                text = text.replace(".ends", f"{instance} a b vdd vss block\n.ends", 1)
    header = power.metered_top(text).splitlines()[0].split()
    assert "extra" in header and "vdd" not in header


def test_metered_top_needs_every_contributor():
    with pytest.raises(BenchFailure, match="xcoil"):
        power.metered_top((CASES / "power_top.sp").read_text())


def test_metered_top_rejects_unknown_block_on_vdd():
    text = (CASES / "power_top.sp").read_text().replace("xwtp tankp", "xnew a b vdd vss thing\nxwtp tankp")
    with pytest.raises(BenchFailure, match="xnew"):
        power.metered_top(text)


def test_measures_each_ran_once():
    log = ("i_bias              =  3.980804e-04 from=  3.939770e-08 to=  5.276598e-08\n"
           "leak_sg13g2_a21o_1_a1=  -1.243933e-10 from=  1.000000e-09 to=  1.900480e-09\n"
           "i_core              =  9.475825e-03 from=  3.939770e-08 to=  5.276598e-08\n")
    assert power.measured(log, ["bias", "core"], "i_") == {"bias": 3.980804e-04, "core": 9.475825e-03}
    assert power.measured(log, ["sg13g2_a21o_1_a1"], "leak_") == {"sg13g2_a21o_1_a1": -1.243933e-10}
    with pytest.raises(BenchFailure, match="i_core ran 2 times"):
        power.measured(log + "i_core = 1e-3 from= 0 to= 1e-9\n", ["core"], "i_")
    with pytest.raises(BenchFailure, match="i_buffer ran 0 times"):
        power.measured(log + "i_buffer = 0\n", ["buffer"], "i_")
