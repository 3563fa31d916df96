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
tests/cases/tb_logic.sv:700: $finish called at 900000000000 (1fs)
"""


def test_known_output():
    found, cases = logic.logic_figures(OUTPUT)
    assert found == {"failures": 1, "out_of_range_misses": 1, "out_of_range_cases": 2,
                     "cold_lock_worst_us": 47.1, "relock_decisions_worst": 312,
                     "relock_worst_us": 2.08}
    assert [(name, passed) for name, passed, _ in cases] == [
        ("cold_lock_150_25", True), ("below_reach", True), ("window_160", False)]
    assert cases[2][2].startswith("reference_mhz=160.00")


@pytest.mark.parametrize("name", list(logic.LOGIC_FIGURES))
def test_missing_line_fails(name):
    text = "\n".join(line for line in OUTPUT.splitlines() if not line.startswith(f"{name} ="))
    with pytest.raises(logic.BenchFailure, match="missing"):
        logic.logic_figures(text)


@pytest.mark.parametrize("garbled", [
    "failures = 1\nfailures = 1",                 # twice
    "failures = one",                            # not a number
    "failures == 1",                             # figure-like but unparsed
    "failures = 1 cases",                        # trailing text
    "case cold_lock_147_25 maybe",               # neither pass nor fail
    "case  pass",                                # no name
    "FATAL: tests/cases/pll_model.sv:90: model tables cannot be opened",
    "VVP ERROR: %cmp/u operand width mismatch",
])
def test_garbled_text_fails(garbled):
    text = OUTPUT.replace("failures = 1\n", garbled + "\n", 1)
    with pytest.raises(logic.BenchFailure):
        logic.logic_figures(text)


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
