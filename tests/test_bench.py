import json
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import cosim  # noqa: E402
import decks  # noqa: E402
import loop  # noqa: E402
import model_fit  # noqa: E402
import oscillator  # noqa: E402
import tank  # noqa: E402
from decks import BenchFailure, PARKED, fine_lines, log_errors  # noqa: E402


# INTERLEAVED FITS

def interleave(changes, drift):
    """Reads taken as reference, change, reference, ... with the drift added at each read's time."""
    states = [0.0]
    for change in changes:
        states += [change, 0.0]
    return [4.8e9 + state + drift(index) for index, state in enumerate(states)]


def test_interleaved_linear_drift_drops_out():
    changes = [0.137e6, 0.29e6, -1.1e6, 0.125e6]
    rises, references, residual = loop.interleaved_rises(interleave(changes, lambda n: 0.4e6 * n))
    assert np.allclose(rises, changes, atol=1e-3)
    assert residual == pytest.approx(0.0, abs=1e-3)
    assert references.size == len(changes) + 1


def test_interleaved_curved_drift_bounded_by_residual():
    # Start-up drift of 29 MHz with a 6 ns time constant, reads every 4 ns, from 12 ns on
    changes = [0.137e6] * 6
    drift = lambda n: -29e6 * math.exp(-(12e-9 + 4e-9 * n) / 6e-9)  # noqa: E731
    rises, _, residual = loop.interleaved_rises(interleave(changes, drift))
    errors = np.abs(np.array(rises) - changes)
    assert residual == pytest.approx(errors.max(), rel=0.3)
    assert residual > 0.1 * 0.137e6


def test_interleaved_settled_passes_share():
    changes = [0.137e6] * 6
    drift = lambda n: -29e6 * math.exp(-(60e-9 + 4e-9 * n) / 6e-9)  # noqa: E731
    _, _, residual = loop.interleaved_rises(interleave(changes, drift))
    assert residual < 0.1 * 0.137e6


@pytest.mark.parametrize("reads", [[], [1.0, 2.0, 1.0], [1.0, 2.0, 1.0, 2.0, 1.0], [1.0] * 8,
                                   [1.0, 2.0, 1.0, float("nan"), 1.0, 2.0, 1.0]])
def test_interleaved_bad_input(reads):
    with pytest.raises(ValueError):
        loop.interleaved_rises(reads)


# HELD AND MOVING LINES

@pytest.mark.parametrize("code, bits", [(181, [0, 1]), (180, [0, 1, 2]), (128, list(range(8))), (129, [0, 1])])
def test_moving_bits(code, bits):
    assert loop.moving_bits(code) == bits


def test_held_mask_order():
    # OUTPUTS lists the wrapper's d_out MSB first, so f0 is bit 0 and clk_logic bit 31
    assert cosim.held_mask(["f0"]) == 1
    assert cosim.held_mask(["clk_logic"]) == 1 << 31
    assert cosim.held_mask(["f1", "th1"]) == (1 << 1) | (1 << 8)
    with pytest.raises(KeyError):
        cosim.held_mask(["fine"])


def test_held_values_read():
    bits = ["0"] * 32
    bits[-1] = "1"
    values = cosim.held_values("x\nheld lines " + "".join(bits) + "\n", ["f0", "f1"])
    assert values == {"f0": 1, "f1": 0}
    with pytest.raises(ValueError):
        cosim.held_values("no such line", ["f0"])
    with pytest.raises(ValueError):
        cosim.held_values("held lines 0101\n", ["f0"])


# MODEL PRESET

def table():
    parameters = {"f_base": 4.78e9, "tc": 0.0, "t_fit": 25.0, "k_pla": 0.12e6, "k_plb": 0.13e6,
                  "k_paa": 4e6, "k_pab": 4.1e6}
    parameters |= {f"kf{bit}": 0.14e6 * (1 << bit) * (1 + 0.02 * bit) for bit in range(8)}
    return parameters


def test_model_preset_lands_on_target():
    parameters = table()
    target = 4.8e9
    code, frac = loop.model_preset(parameters, target)
    low = model_fit.frequency(parameters, fine_lines(code) | PARKED)
    high = model_fit.frequency(parameters, fine_lines(code + 1) | PARKED)
    assert low <= target < high
    assert low + frac / 256 * (high - low) == pytest.approx(target, abs=(high - low) / 256)


def test_model_preset_outside_range_fails():
    with pytest.raises(BenchFailure):
        loop.model_preset(table(), 5.2e9)


# NGSPICE LOGS

RECOVERED_OP = ("Warning: singular matrix:  check node n.xdut.xprop.xaa0.xmn.nsg13_lv_nmos#GP\n\n"
                "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n\n")


def test_log_recovered_operating_point_passes():
    assert log_errors(RECOVERED_OP + "Circuit: * deck\nNo. of Data Rows : 1478\n") == []


@pytest.mark.parametrize("tail", [
    "Warning: singular matrix:  check node tankp\n",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9\n",
    "Error: no such vector v(out)\n",
    "Warning: Dynamic gmin stepping failed\n",
    "This VVP simulation has already run and can not be reused\n",
])
def test_log_errors_after_the_operating_point_fail(tail):
    assert log_errors(RECOVERED_OP + "Circuit: * deck\n" + tail)


STEPPED_OP = ("Warning: singular matrix:  check node xdut.plb\n\n"
              "Note: Starting dynamic gmin stepping\n"
              "Warning: singular matrix:  check node n.xdut.xprop.xab0.xmn.nsg13_lv_nmos#implicit_equation_2\n\n"
              "Note: Dynamic gmin stepping completed\n\n")


def test_log_singular_steps_inside_the_stepping_fail():
    assert log_errors(STEPPED_OP + "Circuit: * deck\nNo. of Data Rows : 1478\n")


@pytest.mark.parametrize("ending", [
    "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n",
    "Circuit: * deck\n",
])
def test_log_singular_steps_without_completion_fail(ending):
    text = STEPPED_OP.split("Note: Dynamic gmin stepping completed")[0] + ending
    assert log_errors(text)


def test_log_second_singular_operating_point_fails():
    assert log_errors(RECOVERED_OP + RECOVERED_OP)


def test_log_recovered_after_an_osdi_warning_passes():
    text = ("OSDI(debug) n.xdut.xprop.xla.xrp.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax\n"
            "OSDI(debug) n.xdut.xprop.xla.xrp.nr1: WARNING: " + RECOVERED_OP + "Circuit: * deck\n")
    assert log_errors(text) == []


# TAIL SEARCH

def test_tail_search_starts_at_the_registers_reset_code():
    # The registers reset from one packed constant, so its fields are paired with the reset assignment's by place
    text = (ROOT / "rtl" / "register_file.sv").read_text()
    fields = re.search(r"\{([^{}]*)\}\s*<=\s*Defaults;", text)
    values = re.search(r"Defaults\s*=\s*\{([^;]*)\};", text)
    assert fields and values
    names = [name.strip() for name in fields[1].split(",")]
    literals = [value.strip() for value in values[1].split(",")]
    assert len(names) == len(literals)
    reset = re.fullmatch(r"4'd(\d+)", literals[names.index("tail_start_spi")])
    assert reset and int(reset[1]) == tank.TAIL_START


def test_tail_search_deck_alters_every_tail_line():
    class Corner:
        vdd, header, netlist, name = 1.14, "header.spice", "cells.spice", "slow"

    deck = tank.tail_search_deck(Corner(), 32, 128, 9, temp=85)
    assert ".temp 85" in deck
    assert "let code = 9" in deck
    for bit in range(4):
        assert f"alter vtail{bit} dc = $&level" in deck
    levels = {name: float(value) for name, value in re.findall(r"^v(tail\d) tail\d_src 0 dc (\S+)$", deck, re.M)}
    assert levels == {"tail0": 1.14, "tail1": 0.0, "tail2": 0.0, "tail3": 1.14}
    assert "amp_low" in deck and "gt 0.5700" in deck
    with pytest.raises(ValueError):
        tank.tail_search_deck(Corner(), 32, 128, 16)


# PRESET CODES

class NamedCorner:
    def __init__(self, name):
        self.name = name


def codes_table(tmp_path, monkeypatch, text):
    table = tmp_path / "codes.json"
    table.write_text(text)
    monkeypatch.setattr(decks, "CODES", table)


def test_preset_codes_read(tmp_path, monkeypatch):
    codes_table(tmp_path, monkeypatch, json.dumps({"generator": "test", "slow": {"tail": 5, "coarse": 10, "fine": 137,
                                                                                 "aim_hz": 4.8021e9}}))
    assert decks.preset_codes(NamedCorner("slow")) == (5, 10, 137, 4.8021e9)


def test_preset_threshold_read(tmp_path, monkeypatch):
    codes_table(tmp_path, monkeypatch, json.dumps({"fast": {"tail": 4, "coarse": 38, "fine": 97, "aim_hz": 4.8e9,
                                                            "threshold_ps": -21.5}}))
    assert decks.preset_threshold(NamedCorner("fast")) == pytest.approx(-21.5e-12)


@pytest.mark.parametrize("reader, text", [
    ("preset_codes", '{"generator": "test"}'),
    ("preset_codes", '{"tt": {"tail": 2, "coarse": 24}}'),
    ("preset_codes", "{tt"),
    ("preset_codes", ""),
    ("preset_threshold", '{"tt": {"tail": 4, "coarse": 25, "fine": 133, "aim_hz": 4.8e9}}'),
    ("preset_threshold", '{"tt": {"threshold_ps": "none"}}'),
    ("preset_threshold", "{tt"),
])
def test_preset_table_missing_or_garbled(tmp_path, monkeypatch, reader, text):
    codes_table(tmp_path, monkeypatch, text)
    with pytest.raises(BenchFailure):
        getattr(decks, reader)(NamedCorner("tt"))


@pytest.mark.parametrize("reader", ["preset_codes", "preset_threshold"])
def test_preset_table_no_file(tmp_path, monkeypatch, reader):
    monkeypatch.setattr(decks, "CODES", tmp_path / "absent.json")
    with pytest.raises(BenchFailure):
        getattr(decks, reader)(NamedCorner("tt"))


# SWING SETTLING

def synthetic_search(amplitude, end=60e-9, reads=((40e-9, 2, 0, 0),), change=0.0):
    time = np.arange(0.0, end, 2e-12)
    return {"code": 2, "reads": list(reads), "change_s": change, "end_s": end, "segments": [], "time": time,
            "difference": amplitude(time) * np.sin(2 * np.pi * 4.8e9 * time)}


def test_swing_settles_after_the_detector_turns_off():
    # 10 % drop at the detector's turn-off with a 1 ns time constant: within 1 % after about 2.3 ns
    def amplitude(time):
        return np.where(time < 40e-9, 1.1, 1.0 + 0.1 * np.exp(-np.clip(time - 40e-9, 0, None) / 1e-9))
    settles = oscillator.swing_figures(synthetic_search(amplitude))["settle_s"]
    assert settles["startup"] < 0.5e-9
    assert 1.8e-9 < settles["amp_off"] < 3.2e-9


def test_swing_still_moving_at_a_read_is_unsettled():
    def amplitude(time):
        return 1.0 + 0.2 * time / 60e-9
    assert "unsettled" in oscillator.swing_figures(synthetic_search(amplitude))["settle_s"]


# COUNTS AT A, B AND A

def test_centre_drops_linear_drift():
    # Late level 4.8 GHz + 0.12 MHz, early 4.8 GHz - 0.12 MHz, drifting 2 MHz a microsecond, counts unevenly spaced
    drift = 2e6 / 1e-6
    times = [20e-9, 31e-9, 45e-9]
    counts = [(4.8e9 + 0.12e6 + drift * times[0], times[0]), (4.8e9 - 0.12e6 + drift * times[1], times[1]),
              (4.8e9 + 0.12e6 + drift * times[2], times[2])]
    centre, half_step = loop.centre_of(counts)
    assert centre == pytest.approx(4.8e9 + drift * times[1], abs=1.0)
    assert half_step == pytest.approx(0.12e6, abs=1.0)


def test_centre_half_step_sign_follows_the_levels():
    centre, half_step = loop.centre_of([(4.79e9, 1e-9), (4.8e9, 2e-9), (4.79e9, 3e-9)])
    assert centre == pytest.approx(4.795e9)
    assert half_step == pytest.approx(-5e6)


@pytest.mark.parametrize("counts", [
    [(4.8e9, 1e-9), (4.8e9, 2e-9)],
    [(4.8e9, 1e-9), (4.8e9, 3e-9), (4.8e9, 2e-9)],
    [(4.8e9, 1e-9), (4.8e9, 1e-9), (4.8e9, 2e-9)],
    [(4.8e9, 1e-9), (float("nan"), 2e-9), (4.8e9, 3e-9)],
    [(4.8e9, 1e-9), (-4.8e9, 2e-9), (4.8e9, 3e-9)],
])
def test_centre_bad_counts(counts):
    with pytest.raises(ValueError):
        loop.centre_of(counts)


# DIVIDER PERIOD ALTERNATION

def test_alternation_known_pattern():
    # Periods alternate 6663.0 and 6667.6 ps, as div32 did with the div64 stage on it
    periods = np.tile([6663.0e-12, 6667.6e-12], 5)
    edges = 20e-9 + np.concatenate([[0.0], np.cumsum(periods)])
    assert loop.period_alternation(edges) == pytest.approx(4.6e-12, rel=1e-6)


def test_alternation_steady_is_zero_and_runs_average():
    steady = 20e-9 + 6.666e-9 * np.arange(11)
    assert loop.period_alternation(steady) == pytest.approx(0.0, abs=1e-18)
    periods = np.tile([6663.0e-12, 6667.6e-12], 5)
    alternating = 100e-9 + np.concatenate([[0.0], np.cumsum(periods)])
    # Eight values of 4.6 ps and eight of none
    assert loop.period_alternation(alternating, steady) == pytest.approx(2.3e-12, rel=1e-6)
    assert loop.period_alternation(steady, alternating) == pytest.approx(2.3e-12, rel=1e-6)


def test_alternation_drift_drops_out():
    drifting = 6.666e-9 + 0.05e-12 * np.arange(10)
    edges = np.concatenate([[0.0], np.cumsum(drifting)])
    assert loop.period_alternation(edges) == pytest.approx(0.0, abs=1e-16)
    # A 0.4 ps alternation on the same drift reads as 0.4 ps
    edges = np.concatenate([[0.0], np.cumsum(drifting + np.tile([0.0, 0.4e-12], 5))])
    assert loop.period_alternation(edges) == pytest.approx(0.4e-12, rel=1e-3)


def test_alternation_one_short_period():
    # One period 1 ps short among steady ones: 1 ps once and 0.5 ps either side, over eight values
    periods = np.full(10, 6.666e-9)
    periods[5] -= 1e-12
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    assert loop.period_alternation(edges) == pytest.approx(2e-12 / 8, rel=1e-3)


@pytest.mark.parametrize("edges", [[], [1e-9, 2e-9, 3e-9], [1e-9, 2e-9, float("nan"), 4e-9],
                                   [1e-9, 3e-9, 2e-9, 4e-9], [[1e-9, 2e-9], [3e-9, 4e-9]]])
def test_alternation_bad_input(edges):
    with pytest.raises(ValueError):
        loop.period_alternation(edges)


def test_alternation_no_runs_fails():
    with pytest.raises(ValueError):
        loop.period_alternation()


# STEP JUDGEMENT AND RATES

def segment(errors_ps, decision):
    errors = np.array(errors_ps) * 1e-12
    levels = np.full(errors.size, bool(decision))
    return {"error": errors, "offsets": errors, "decisions": levels, "pla": levels, "plb": levels,
            "counts": [32] * errors.size}


def test_judge_clean_steps():
    assert loop.judge(segment(10 - 0.17 * np.arange(10), 1), 1) == 0
    assert loop.judge(segment(-10 + 0.15 * np.arange(10), 0), -1) == 0


@pytest.mark.parametrize("sign", [1, -1])
def test_judge_offset_moving_away(sign):
    errors = list(10 - 0.17 * np.arange(10))
    errors[4] = errors[3] + 0.05
    assert loop.judge(segment(sign * np.array(errors), sign > 0), sign) == 1


def test_judge_offset_standing_still_is_not_away():
    errors = [10.0, 10.0] + list(9.8 - 0.17 * np.arange(8))
    assert loop.judge(segment(errors, 1), 1) == 0


def test_judge_wrong_count_sign_and_short_run():
    run = segment(10 - 0.17 * np.arange(10), 1)
    run["counts"][2] = 33
    assert loop.judge(run, 1) == 1
    assert loop.judge(segment(10 - 0.17 * np.arange(10), 1), -1) == 10
    assert loop.judge(segment(10 - 0.17 * np.arange(8), 1), 1) == 2


def test_step_rates_each_towards_threshold():
    plus = (10 - 0.17 * np.arange(10)) * 1e-12
    minus = (-10 + 0.15 * np.arange(10)) * 1e-12
    assert loop.step_rates(plus, minus) == pytest.approx((0.17, 0.15))
    assert loop.step_rates(-minus, -plus) == pytest.approx((0.15, 0.17))


def test_mismatch_worse_of_two_in_either_order():
    each, worst = loop.mismatch_pct((0.18, 0.15), (0.16, 0.16))
    assert each == pytest.approx([12.5, 6.25])
    assert worst == pytest.approx(12.5)
    _, worst = loop.mismatch_pct((0.15, 0.18), (0.16, 0.16))
    assert worst == pytest.approx(12.5)
    _, worst = loop.mismatch_pct((0.32, 0.01), (0.16, 0.16))
    assert worst == pytest.approx(100.0)


def test_held_centre_midway_between_decisions():
    parameters = table()
    centre, half = loop.held_centre(parameters, 133)
    late = model_fit.frequency(parameters, fine_lines(133) | {"pla": 1, "plb": 1, "paa": 1, "pab": 0})
    early = model_fit.frequency(parameters, fine_lines(133) | {"pla": 0, "plb": 0, "paa": 1, "pab": 0})
    assert centre == pytest.approx(0.5 * (late + early))
    assert half == pytest.approx(0.125e6)
    assert late - early == pytest.approx(0.25e6)


def test_count_control_in_ngspice(tmp_path):
    # Ideal stand-ins: a 4.8 GHz tank, div32 at a 150 MHz rate from a 1 ns start, the reference source held low
    assert shutil.which("ngspice"), "ngspice is not installed"
    period = 1 / 150e6
    begin, first_stop = 14e-9, 14e-9 + 33.5 / 4.8e9
    lines = ["* count control",
             ".subckt tank_standin out",
             "vp tankp 0 sin(0.6 0.5 4.8e9)",
             "vn tankn 0 sin(0.6 -0.5 4.8e9)",
             "r1 out tankp 1k",
             ".ends",
             "xdut out tank_standin",
             "rout out 0 1k",
             f"vdiv div32 0 pulse(0 1.2 1n 30p 30p {period / 2 - 30e-12:.6e} {period:.9e})",
             "vrefsrc refsrc 0 pulse(0 1.2 1 50p 50p 1.5n 1)",
             "rref refsrc ref 100",
             "cref ref 0 10f",
             ".control",
             "save div32 ref xdut.tankp xdut.tankn",
             f"stop when time = {first_stop:.6e}",
             f"tran 2p {first_stop + 6 * period:.6e} 0 2p",
             *loop.count_control(begin, first_stop, 0.6, 1.2),
             "meas tran ref_first when v(ref)=0.6 rise=1",
             "meas tran ref_second when v(ref)=0.6 rise=2",
             "echo refs $&ref_first $&ref_second",
             ".endc",
             ".end"]
    (tmp_path / "deck.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-2000:]
    assert not re.search(r"^\s*error|failed", log, re.I | re.M), log[-2000:]
    counted = [loop.printed_values(log, name) for name in ("a1_hz", "a1_at", "b_hz", "b_at", "a2_hz", "a2_at", "per")]
    assert all(len(values) == 1 for values in counted)
    counted = [values[0] for values in counted]
    assert counted[0:6:2] == pytest.approx([4.8e9] * 3, rel=2e-7)
    assert counted[1] < counted[3] < counted[5]
    assert counted[6] == pytest.approx(32 / 4.8e9, rel=2e-7)
    fires = loop.printed_values(log, "fire")
    refs = [float(value) for value in re.search(r"^refs (.*)$", log, re.M)[1].split()]
    assert len(fires) == 2
    for level, fire, ref in zip(loop.COUNT_LEVELS[1:], fires, refs):
        # div32 crosses 0.6 V 15 ps after each pulse start
        phase = ((fire - 1e-9 - 15e-12) % period) / period
        low, high = loop.PHASES[level]
        assert low - 1e-6 <= phase <= high + 1e-6
        # The 100 ohm and 10 fF move the 50 % point by about a picosecond
        assert ref == pytest.approx(fire, abs=3e-12)
    # Each count begins a settling time after its edge
    for fire, (frequency, middle) in zip(fires, [counted[2:4], counted[4:6]]):
        first = middle - 16 / frequency
        assert fire + loop.SETTLE_COUNT <= first < fire + loop.SETTLE_COUNT + 1 / 4.8e9 + 1e-15
