import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import logic  # noqa: E402

OUTPUT = """\
case cold_lock_150_25 pass lock_us=47.10 coarse=25 fine=131 wander_ps=3.2 count_error=0
case below_reach pass reference_mhz=134.12 window=0 outcome=error after 9000 cycles lock_rises=0
case window_160 fail reference_mhz=160.00 window=1 outcome=lock after 8000 cycles lock_rises=1
failures = 1
out_of_range_misses = 1
out_of_range_cases = 2
cold_lock_worst_us = 47.10
relock_decisions_worst = 312
relock_worst_us = 2.08
relock_measured_worst_us = 1.92
relock_curve_worst_us = 4.40
relock_any_worst_us = 4.40
coarse_step_excursion_worst_ps = 0.6
tests/cases/tb_logic.sv:700: $finish called at 900000000000 (1fs)
"""


def test_known_output():
    found, cases = logic.logic_figures(OUTPUT)
    assert found == {"failures": 1, "out_of_range_misses": 1, "out_of_range_cases": 2,
                     "cold_lock_worst_us": 47.1, "relock_decisions_worst": 312,
                     "relock_worst_us": 2.08, "relock_measured_worst_us": 1.92, "relock_curve_worst_us": 4.4,
                     "relock_any_worst_us": 4.4,
                     "coarse_step_excursion_worst_ps": 0.6}
    assert [(name, passed) for name, passed, _ in cases] == [
        ("cold_lock_150_25", True), ("below_reach", True), ("window_160", False)]
    assert cases[2][2].startswith("reference_mhz=160.00")


@pytest.mark.parametrize("name", list(logic.LOGIC_FIGURES))
def test_missing_line_fails(name):
    text = "\n".join(line for line in OUTPUT.splitlines() if not line.startswith(f"{name} ="))
    with pytest.raises(logic.BenchFailure, match="missing"):
        logic.logic_figures(text)


@pytest.mark.parametrize("line, garbled, says", [
    ("failures = 1", "failures = one", "unparsed figure"),
    ("failures = 1", "failures == 1", "unparsed line"),
    ("failures = 1", "failures = 1 cases", "unparsed line"),
    ("failures = 1", "failures: 1", "unparsed line"),
    ("cold_lock_worst_us = 47.10", "cold_lock_worst_us = nan", "finite"),
    ("relock_worst_us = 2.08", "relock_worst_us = 2.08 2.10", "unparsed line"),
])
def test_garbled_figure_fails(line, garbled, says):
    assert line in OUTPUT
    with pytest.raises(logic.BenchFailure, match=says):
        logic.logic_figures(OUTPUT.replace(line, garbled, 1))


@pytest.mark.parametrize("extra, says", [
    ("failures = 1", "twice"),
    ("case cold_lock_147_25 maybe", "unparsed line"),
    ("case  pass", "unparsed line"),
    ("FATAL: tests/cases/pll_model.sv:90: model tables cannot be opened", "error"),
    ("VVP ERROR: %cmp/u operand width mismatch", "error"),
    ("FATAL: tests/cases/tb_logic.sv:100: watchdog: 400000 reference cycles", "error"),
])
def test_extra_garbled_line_fails(extra, says):
    with pytest.raises(logic.BenchFailure, match=says):
        logic.logic_figures(OUTPUT + extra + "\n")


def test_failures_must_match_the_case_lines():
    with pytest.raises(logic.BenchFailure, match="case lines"):
        logic.logic_figures(OUTPUT.replace("failures = 1", "failures = 0"))
    with pytest.raises(logic.BenchFailure, match="case lines"):
        logic.logic_figures(OUTPUT.replace("window_160 fail", "window_160 pass"))


def test_no_cases_fails():
    text = "\n".join(line for line in OUTPUT.splitlines() if not line.startswith("case "))
    with pytest.raises(logic.BenchFailure):
        logic.logic_figures(text)


def test_more_misses_than_cases_fails():
    with pytest.raises(logic.BenchFailure, match="misses"):
        logic.logic_figures(OUTPUT.replace("out_of_range_misses = 1", "out_of_range_misses = 3"))


def test_listed_misses():
    cases = [("a", True, ""), ("b", False, ""), ("c", False, ""), ("d", True, "")]
    misses, stale, failures = logic.listed_misses("# list\nb fails on purpose\nd fixed since\n", cases)
    assert misses == ["b"] and stale == ["d"] and failures == 2


@pytest.mark.parametrize("text, says", [("b\n", "no reason"), ("x gone\n", "does not run")])
def test_listed_misses_refuse(text, says):
    with pytest.raises(logic.BenchFailure, match=says):
        logic.listed_misses(text, [("b", False, "")])


def test_reset_figures():
    assert logic.reset_figures("checks = 2041\nreset_unknowns = 0\n") == {"reset_unknowns": 0, "checks": 2041}
    assert logic.reset_figures("reset_unknowns = 4\nchecks = 10\n")["reset_unknowns"] == 4


@pytest.mark.parametrize("text", [
    "checks = 2041\n",                                  # missing
    "reset_unknowns = 0\n",                             # no count of checks
    "checks = 0\nreset_unknowns = 0\n",                 # nothing checked
    "checks = 9\nreset_unknowns = x\n",                 # garbled
    "checks = 9\nreset_unknowns = 0\nreset_unknowns = 0\n",
    "checks = 9\nreset_unknowns = 0\nreset_unknowns: 0 after enable\n",
])
def test_reset_figures_fail(text):
    with pytest.raises(logic.BenchFailure):
        logic.reset_figures(text)


# MODEL TABLES

sys.path.insert(0, str(ROOT / "tools"))
import model_tables  # noqa: E402

CASES = ROOT / "tests" / "cases"


def record(step=11e6, top=5.1e9, fine_range=36e6):
    low = [top - fine_range - step * code for code in range(64)]
    return {"corner": "tt", "fine0_hz": low, "fine255_hz": [value + fine_range for value in low],
            "calibration_per_ghz2": {}}


def oscillator(drift=-0.4e6):
    return {"corner": "tt", "drift_hz_per_c": drift}


def restart(cycles=4.06):
    return {"corner": "tt", "restart_cycles": cycles}


def test_tables_from_a_known_record():
    lines = model_tables.tables(record(), oscillator(), restart()).splitlines()
    assert lines[0].startswith("# Generated by tools/model_tables.py")
    assert "corner tt" in lines
    keys = {line.split()[0] for line in lines[1:]}
    assert {"fine_lsb_hz", "coarse", "fine_scale", "prop_acq_hz", "prop_low_hz", "drift_hz_per_c",
            "divider_restart_cycles", "swing", "swing_per_c"} <= keys
    assert "divider_restart_cycles 4.060" in lines
    coarse = [float(line.split()[2]) for line in lines if line.startswith("coarse ")]
    assert len(coarse) == 64
    assert coarse[0] == pytest.approx(5.1e9 - 36e6 + 36e6 * 128 / 255, abs=0.1)
    assert coarse[0] - coarse[1] == pytest.approx(11e6, abs=0.2)
    assert float(lines[2].split()[1]) == pytest.approx(36e6 / 255, abs=0.1)
    assert all(line.split()[2] == "1.000000" for line in lines if line.startswith("fine_scale "))
    assert "drift_hz_per_c -400000.0" in lines
    assert "drift_hz_per_c 400000.0" in model_tables.tables(record(), oscillator(0.4e6), restart()).splitlines()


@pytest.mark.parametrize("damage", ["missing", "short", "rising", "no_range", "nan"])
def test_tables_refuse_a_bad_record(damage):
    data = record()
    if damage == "missing":
        del data["fine255_hz"]
    elif damage == "short":
        data["fine0_hz"] = data["fine0_hz"][:63]
    elif damage == "rising":
        data["fine0_hz"][10], data["fine0_hz"][11] = data["fine0_hz"][11], data["fine0_hz"][10]
        data["fine255_hz"][10], data["fine255_hz"][11] = data["fine255_hz"][11], data["fine255_hz"][10]
    elif damage == "no_range":
        data["fine255_hz"][5] = data["fine0_hz"][5]
    else:
        data["fine0_hz"][3] = float("nan")
    with pytest.raises(ValueError):
        model_tables.tables(data, oscillator(), restart())


@pytest.mark.parametrize("drift", [float("nan"), 40e6, "fast"])
def test_tables_refuse_a_bad_drift(drift):
    with pytest.raises(ValueError):
        model_tables.tables(record(), oscillator(drift), restart())
    other = oscillator() | {"corner": "slow"}
    with pytest.raises(ValueError):
        model_tables.tables(record(), other, restart())


@pytest.mark.parametrize("damage", [float("nan"), 0.0, -1.0, 32.0, "late", None, "slow", "missing"])
def test_tables_refuse_a_bad_restart(damage):
    if damage == "slow":
        data = restart() | {"corner": "slow"}
    elif damage == "missing":
        data = {"corner": "tt"}
    else:
        data = restart(damage)
    with pytest.raises(ValueError):
        model_tables.tables(record(), oscillator(), data)


def test_restart_renewed_in_the_committed_tables():
    text = (CASES / "model_tables_tt.txt").read_text()
    renewed = model_tables.with_restart(text, restart(5.5))
    kept = [line for line in text.splitlines()[1:] if not line.startswith("divider_restart")]
    assert [line for line in renewed.splitlines()[1:] if not line.startswith("divider_restart")] == kept
    assert renewed.count("divider_restart_cycles 5.500\n") == 1
    assert model_tables.with_restart(renewed, restart()) == model_tables.with_restart(text, restart())


def test_drift_curve_shape():
    lines = model_tables.drift_curve(oscillator(-0.6e6)).splitlines()
    assert lines[0].startswith("# Generated by tools/model_tables.py")
    points = {int(line.split()[1]): float(line.split()[2]) for line in lines if line.startswith("drift_point ")}
    assert points[25] == 0.0
    assert min(points) == -40 and max(points) == 140
    # mean slope from 25 to 65 C is the measured one, and the ends have the assumed slopes
    assert (points[65] - points[25]) / 40 == pytest.approx(-0.6e6, rel=1e-6)
    slope_cold = (points[-35] - points[-40]) / 5
    slope_hot = (points[125] - points[120]) / 5
    assert slope_hot - slope_cold == pytest.approx(-1.8e6 * 160 / 165, rel=1e-3)


@pytest.mark.parametrize("drift", [float("nan"), 40e6])
def test_drift_curve_refuses_a_bad_drift(drift):
    with pytest.raises(ValueError):
        model_tables.drift_curve(oscillator(drift))


def test_committed_tables_say_they_are_generated():
    for name in ("model_tables_tt.txt", "drift_curve_assumed_tt.txt"):
        first = (CASES / name).read_text().splitlines()[0]
        assert first.startswith("# Generated by tools/model_tables.py")
    first = (CASES / "drift_curve_tt.txt").read_text().splitlines()[0]
    assert first.startswith("# Generated by bench/drift_curve.py")


# MEASURED DRIFT CURVE

import drift_curve  # noqa: E402


def drift_record(frequencies):
    return {"corner": "tt", "points": [{"celsius": celsius, "code": 2, "swing_v": 0.55, "frequency_hz": hz}
                                       for celsius, hz in frequencies.items()]}


def test_measured_curve_from_a_known_record():
    # given out of order, with a bend at 60 C
    frequencies = {60: 4.78e9, -40: 4.83e9, 20: 4.80e9, 100: 4.74e9}
    lines = drift_curve.curve_text(drift_record(frequencies)).splitlines()
    assert lines[0].startswith("# Generated by bench/drift_curve.py")
    points = [(int(line.split()[1]), float(line.split()[2])) for line in lines if line.startswith("drift_point ")]
    assert points == [(-40, 30e6), (20, 0.0), (60, -20e6), (100, -60e6)]


@pytest.mark.parametrize("damage", ["no_reference", "repeated", "missing", "garbled", "megahertz", "nan"])
def test_measured_curve_refuses_a_bad_record(damage):
    record = drift_record({-40: 4.83e9, 20: 4.80e9, 60: 4.78e9})
    points = record["points"]
    if damage == "no_reference":
        points[1]["celsius"] = 0
    elif damage == "repeated":
        points[2]["celsius"] = -40
    elif damage == "missing":
        del points[0]["frequency_hz"]
    elif damage == "garbled":
        points[0]["frequency_hz"] = "fast"
    elif damage == "megahertz":
        points[2]["frequency_hz"] = 4780.0
    else:
        points[0]["frequency_hz"] = float("nan")
    with pytest.raises(ValueError):
        drift_curve.curve_text(record)



# MODEL

def run_model(folder, tables):
    image = folder / "tb_model.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", "tb_model", "-o", str(image), str(CASES / "tb_model.sv"),
                            str(CASES / "pll_model.sv")], capture_output=True, text=True)
    assert build.returncode == 0 and not build.stderr.strip(), build.stdout + build.stderr
    return subprocess.run(["vvp", "-n", str(image), f"+tables={tables}"], capture_output=True, text=True)


def test_model_known_answers(tmp_path):
    result = run_model(tmp_path, CASES / "model_tables_tt.txt")
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "FAIL" not in output, output
    assert re.search(r"^PASS$", output, re.M), output


@pytest.mark.parametrize("damage", ["coarse 17", "drift_hz_per_c", "divider_restart_cycles", "swing 3"])
def test_model_refuses_incomplete_tables(tmp_path, damage):
    text = (CASES / "model_tables_tt.txt").read_text()
    damaged = "\n".join(line for line in text.splitlines() if not line.startswith(damage + " "))
    assert damaged != text
    tables = tmp_path / "tables.txt"
    tables.write_text(damaged + "\n")
    result = run_model(tmp_path, tables)
    assert result.returncode != 0
    assert "PASS" not in result.stdout


def test_model_refuses_a_garbled_line(tmp_path):
    tables = tmp_path / "tables.txt"
    tables.write_text((CASES / "model_tables_tt.txt").read_text().replace("coarse 5 ", "coarse five ", 1))
    result = run_model(tmp_path, tables)
    assert result.returncode != 0


# SIMULATION

@pytest.mark.parametrize("body, says", [
    ('$display("failures = 0"); $fatal(1, "stop");', "exited"),
    ('undeclared = 1; $display("failures = 0");', "iverilog"),
    ('$display("failures = 0") $finish;', "iverilog"),
])
def test_simulation_failures_are_caught(tmp_path, body, says):
    source = tmp_path / "tb_stub.sv"
    source.write_text(f"module tb_stub; initial begin {body} end endmodule\n")
    with pytest.raises(logic.BenchFailure, match=says):
        logic.simulate(tmp_path, "tb_stub", [source])


def test_simulation_output_is_returned(tmp_path):
    source = tmp_path / "tb_stub.sv"
    source.write_text('module tb_stub; initial begin $display("reset_unknowns = 0"); $finish; end endmodule\n')
    assert "reset_unknowns = 0" in logic.simulate(tmp_path, "tb_stub", [source])


def test_fixed_code_curve_is_the_notes_code_2_column():
    points = [line.split() for line in (CASES / "drift_curve_code2_tt.txt").read_text().splitlines()
              if line.startswith("drift_point ")]
    celsius = [int(point[1]) for point in points]
    offsets = [float(point[2]) for point in points]
    assert celsius == list(range(-40, 141, 20))
    assert offsets[celsius.index(20)] == 0.0
    assert all(later < earlier for earlier, later in zip(offsets, offsets[1:]))
    # 4.752771 GHz at -40 C and 4.654398 GHz at 140 C against 4.722752 GHz at 20 C
    assert offsets[0] == pytest.approx(30.019e6, abs=1.0)
    assert offsets[-1] == pytest.approx(-68.354e6, abs=1.0)
