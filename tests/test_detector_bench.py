import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import detector_bench  # noqa: E402
from decks import BenchFailure  # noqa: E402
from detector_bench import PLACED, read_log, top_detector, wrong_signs  # noqa: E402

TOP = """.subckt pll_top ref div32 up vdd vss
xt5 div32 div_rst div64 vdd vss tspc_div2
{detector}
xwd32 div32 vss cparasitic c=5f
.ends pll_top
"""
WIRED = "xpd ref div32 sel_low sel_acq up pla plb paa pab vdd vss bbpd"
LOG = """ends 0.01 1.19
flip 0 -2.5e-13 0
flip 1 -1.25e-12 -1e-12
centre -6.25e-13
failures 0
"""


# TOP WIRING

def test_top_detector_nodes_in_order():
    assert top_detector(TOP.format(detector=WIRED))[:2] == ["ref", "div32"]
    swapped = WIRED.replace("ref div32", "div32 ref")
    assert top_detector(TOP.format(detector=swapped))[:2] == ["div32", "ref"]


def test_top_detector_from_the_real_top():
    nodes = top_detector((ROOT / "spice" / "pll_top.sp").read_text())
    assert nodes == WIRED.split()[1:-1]


@pytest.mark.parametrize("detector", ["", WIRED + "\n" + WIRED.replace("xpd", "xpd2"),
                                      WIRED.replace("div32", "div16"), WIRED.replace(" pab", "")])
def test_top_detector_rejects_bad_wiring(detector):
    with pytest.raises(BenchFailure):
        top_detector(TOP.format(detector=detector))


def test_top_detector_needs_the_top():
    with pytest.raises(BenchFailure):
        top_detector(WIRED)


# LOG

def test_read_log_known_values():
    low, high, sides, centre = read_log(LOG)
    assert (low, high) == (0.01, 1.19)
    assert sides[0] == pytest.approx(-0.125e-12)
    assert sides[1] == pytest.approx(-1.125e-12)
    assert centre == pytest.approx(-0.625e-12)


@pytest.mark.parametrize("change", [("failures 0", "failures 2"), ("flip 1 -1.25e-12 -1e-12\n", ""),
                                    ("centre -6.25e-13\n", ""), ("flip 1", "flip 0")])
def test_read_log_fails_on_missing_or_failed_lines(change):
    with pytest.raises(BenchFailure):
        read_log(LOG.replace(*change))


def test_read_log_garbled_number():
    with pytest.raises(ValueError):
        read_log(LOG.replace("-6.25e-13", "-6.25e-1x"))


# WRONG SIGNS

def placed_cycles(skew=-0.3e-12, lead=()):
    offsets = list(lead) + [skew + step * 1e-12 for step in PLACED]
    return np.array(offsets)


def test_right_decisions_count_zero():
    offsets = placed_cycles()
    decisions = np.array([step > 0 for step in PLACED])
    wrong, skew = wrong_signs(offsets, decisions)
    assert wrong == 0
    assert skew == pytest.approx(-0.3e-12)


def test_swapped_inputs_count_every_cycle():
    offsets = placed_cycles()
    decisions = np.array([step < 0 for step in PLACED])
    assert wrong_signs(offsets, decisions)[0] == len(PLACED)


@pytest.mark.parametrize("index", [0, 3, len(PLACED) - 1])
def test_one_wrong_decision_counted_anywhere(index):
    offsets = placed_cycles()
    decisions = np.array([step > 0 for step in PLACED])
    decisions[index] = not decisions[index]
    assert wrong_signs(offsets, decisions)[0] == 1


def test_earlier_cycles_are_not_judged():
    offsets = placed_cycles(lead=[30e-12, -30e-12])
    decisions = np.array([False, True] + [step > 0 for step in PLACED])
    assert wrong_signs(offsets, decisions)[0] == 0


def test_misplaced_edge_fails():
    offsets = placed_cycles()
    offsets[5] += 1e-12
    with pytest.raises(BenchFailure):
        wrong_signs(offsets, np.array([step > 0 for step in PLACED]))


def test_too_few_cycles_fail():
    offsets = placed_cycles()[1:]
    with pytest.raises(BenchFailure):
        wrong_signs(offsets, np.ones(offsets.size, dtype=bool))


def test_deck_places_every_edge_from_the_centre():
    class Corner:
        header = "header.spice"
        netlist = "cells.spice"
        vdd = 1.2

    deck = detector_bench.detector_deck(Corner(), WIRED.split()[1:-1], -57e-12)
    assert "xpd ref div32 sel_low sel_acq up pla plb paa pab vdd 0 bbpd" in deck
    assert "let guess = -5.7000e-11" in deck
    assert " > " not in deck.split(".control")[1]
    for index, step in enumerate(PLACED):
        assert f"let placed = centre + {step * 1e-12:.4e}\nalterparam d{index} = $&placed" in deck
    for index in range(len(PLACED)):
        assert len(re.findall(rf"\+d{index}\b", deck)) == 4
