import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import dividers  # noqa: E402
from decks import BenchFailure  # noqa: E402

PERIOD = 0.2e-9


def square(time, edges, width):
    """A 0 to 1 V wave that is high for width after each edge."""
    level = np.zeros_like(time)
    for edge in edges:
        level[(time >= edge) & (time < edge + width)] = 1.0
    return level


def tank_and_stage(divide, first, stop=40e-9, release=1e-9, step=2e-12):
    """A sine tank from 0 and a stage whose first rise comes at first and every divide tank cycles after it."""
    time = np.arange(0.0, stop, step)
    tank = np.sin(2 * np.pi * time / PERIOD)
    edges = np.arange(first, stop, divide * PERIOD)
    return time, tank, square(time, edges, divide * PERIOD / 2), release


# STAGE PERIODS

@pytest.mark.parametrize("divide", [2, 4, 32, 64])
def test_steady_stage(divide):
    time, tank, node, release = tank_and_stage(divide, 1.23e-9)
    found, _ = dividers.count_stages(time, tank, [(("stage", divide), node)], release)
    periods, late = found["stage"]
    assert not late
    assert periods and set(periods) == {divide}


def test_divide_by_three_is_seen():
    time, tank, node, release = tank_and_stage(48, 1.23e-9)
    found, _ = dividers.count_stages(time, tank, [(("div32", 32), node)], release)
    assert dividers.worst_count(found["div32"][0], 32) == 48


def test_half_count_is_seen():
    time, tank, node, release = tank_and_stage(16, 1.23e-9)
    found, _ = dividers.count_stages(time, tank, [(("div32", 32), node)], release)
    assert dividers.worst_count(found["div32"][0], 32) == 16


def test_release_edge_one_cycle_off_is_not_judged():
    time, tank, _, release = tank_and_stage(64, 1.23e-9)
    edges = [1.23e-9 - 0.9 * PERIOD] + list(np.arange(1.23e-9 + 64 * PERIOD, 40e-9, 64 * PERIOD))
    node = square(time, edges, 32 * PERIOD)
    found, _ = dividers.count_stages(time, tank, [(("div64", 64), node)], release)
    periods, late = found["div64"]
    assert not late
    assert set(periods) == {64}


def test_release_edge_far_off_is_judged():
    time, tank, _, release = tank_and_stage(32, 1.23e-9)
    edges = [1.23e-9] + list(np.arange(1.23e-9 + 37 * PERIOD, 40e-9, 32 * PERIOD))
    node = square(time, edges, 16 * PERIOD)
    found, _ = dividers.count_stages(time, tank, [(("div32", 32), node)], release)
    assert dividers.worst_count(found["div32"][0], 32) == 37


def test_missing_edge_is_a_lower_bound():
    time, tank, _, release = tank_and_stage(64, 1.23e-9, stop=30e-9)
    node = square(time, [1.23e-9, 1.23e-9 + 96 * PERIOD], 32 * PERIOD)
    found, _ = dividers.count_stages(time, tank, [(("div64", 64), node)], release)
    assert found["div64"] == ([96], False)


def test_stopped_stage_is_a_lower_bound():
    time, tank, _, release = tank_and_stage(64, 1.23e-9, stop=20e-9)
    node = square(time, [1.23e-9], 32 * PERIOD)
    found, _ = dividers.count_stages(time, tank, [(("div64", 64), node)], release)
    periods, late = found["div64"]
    assert late and periods == [int((19.8e-9 - 1.23e-9) / PERIOD)]


def test_edges_either_side_of_a_tank_edge():
    time, tank, _, release = tank_and_stage(8, 1.23e-9)
    edges = np.arange(1.2e-9, 40e-9, 8 * PERIOD) + np.resize([3e-12, -3e-12], np.arange(1.2e-9, 40e-9, 8 * PERIOD).size)
    node = square(time, edges, 4 * PERIOD)
    found, _ = dividers.count_stages(time, tank, [(("d8", 8), node)], release)
    periods, late = found["d8"]
    assert not late
    assert set(periods) == {8}


def test_short_run_fails():
    time, tank, node, release = tank_and_stage(64, 1.23e-9, stop=15e-9)
    with pytest.raises(BenchFailure):
        dividers.count_stages(time, tank, [(("div64", 64), node)], release)


def test_stopped_tank_fails():
    time, _, node, release = tank_and_stage(4, 1.23e-9)
    with pytest.raises(BenchFailure):
        dividers.count_stages(time, np.zeros_like(time), [(("d4", 4), node)], release)


@pytest.mark.parametrize("periods, worst", [([32, 48, 32], 48), ([48, 32, 16], 16), ([16, 48], 48),
                                            ([32, 31, 33], 33), ([32, 33, 31], 31), ([32], 32)])
def test_worst_count_either_order(periods, worst):
    assert dividers.worst_count(periods, 32) == worst


# FIRST EDGE AFTER A RELEASE

D2_FIRST = 0.13e-9                # a d2 rising edge, every two tank cycles from here


def restart_signals(delays, releases, stop=30e-9, step=2e-12):
    """A sine tank, d2 rising every two tank cycles, div_rst falling at each release and rising 2 ns later, and
    div32 rising delays[k] tank cycles after release k."""
    time = np.arange(0.0, stop, step)
    tank = np.sin(2 * np.pi * time / PERIOD)
    d2 = square(time, np.arange(D2_FIRST, stop, 2 * PERIOD), PERIOD)
    reset = np.ones_like(time)
    for release in releases:
        reset[(time >= release) & (time < release + 2e-9)] = 0.0
    div32 = square(time, [release + delay * PERIOD for release, delay in zip(releases, delays)], 0.5e-9)
    return time, tank, reset, d2, div32


def to_next_d2(release):
    return ((D2_FIRST - release) / PERIOD) % 2


@pytest.mark.parametrize("delays", [[4.3, 4.55], [9.6, 2.2], [4.55, 4.3]])
def test_first_edges_known_delays(delays):
    releases = [3.05e-9, 9.15e-9]
    found = dividers.first_edges(*restart_signals(delays, releases), vdd=1.0)
    assert [release for release, _, _ in found] == pytest.approx(releases, abs=3e-12)
    assert [edge for _, edge, _ in found] == pytest.approx([to_next_d2(release) for release in releases], abs=0.02)
    assert [cycles for _, _, cycles in found] == pytest.approx(delays, abs=0.02)


def test_first_edges_edge_after_the_hold_fails():
    time, tank, reset, d2, _ = restart_signals([4.0], [3.05e-9])
    div32 = square(time, [3.05e-9 + 2.5e-9], 0.5e-9)
    with pytest.raises(BenchFailure):
        dividers.first_edges(time, tank, reset, d2, div32, vdd=1.0)


def test_first_edges_no_release_fails():
    time, tank, _, d2, div32 = restart_signals([4.0], [3.05e-9])
    with pytest.raises(BenchFailure):
        dividers.first_edges(time, tank, np.ones_like(time), d2, div32, vdd=1.0)


def test_first_edges_no_d2_fails():
    time, tank, reset, _, div32 = restart_signals([4.0], [3.05e-9])
    with pytest.raises(BenchFailure):
        dividers.first_edges(time, tank, reset, np.zeros_like(time), div32, vdd=1.0)


# THE MODEL'S RESTART

def chain(to_d2, setup, ripple):
    """A chain that takes the first d2 edge at least setup cycles after the release and then ripples."""
    return to_d2 + (2.0 if to_d2 < setup else 0.0) + ripple


@pytest.mark.parametrize("setup", [0.0, 0.3, 1.1, 1.9])
def test_restart_fit_recovers_a_chain(setup):
    found = [(0.0, to_d2, chain(to_d2, setup, 3.4)) for to_d2 in np.arange(8) * 0.25 + 0.05]
    restart, fitted, phases, errors = dividers.restart_fit(found)
    assert restart == pytest.approx(3.4 + setup, abs=0.13)
    assert np.max(np.abs(errors)) < 0.02
    assert np.all((phases >= 0) & (phases < 2))


def test_restart_fit_shows_a_slow_release():
    found = [(0.0, to_d2, chain(to_d2, 0.6, 3.4)) for to_d2 in np.arange(8) * 0.25 + 0.05]
    found[3] = (0.0, found[3][1], found[3][2] + 1.3)
    _, _, _, errors = dividers.restart_fit(found)
    assert np.max(np.abs(errors)) > 0.5
