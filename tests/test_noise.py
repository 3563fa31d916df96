import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import measure  # noqa: E402
import noise  # noqa: E402
from decks import F_LO, F_REF, BenchFailure  # noqa: E402

PERIOD = 1 / 4.8e9


def synthetic_tank(kicks, steps, transients=None, decay=1.5e-9, lines=(), drift=2e-4, stop=None):
    """Differential tank voltage whose phase steps by the given radians at each kick, with a decaying part that
    vanishes as it settles, a slow drift and, for each (start, end, volts, gain) line, a pulse of volts from start
    to end that moves the frequency by gain Hz/V. Returns time, voltage and each line's voltage."""
    stop = stop or noise.segments(PERIOD)[0][1]
    time = np.arange(0, stop, PERIOD / 50)
    phase = 2 * np.pi * time / PERIOD * (1 + drift * time / stop)
    transients = transients if transients is not None else np.zeros(len(kicks))
    for kick, value, extra in zip(kicks, steps, transients):
        after = time > kick
        phase += after * (value + extra * np.exp(-(time - kick) / decay))
    voltages = []
    for start, end, volts, gain in lines:
        level = 0.5 + volts * ((time >= start) & (time < end))
        phase += 2 * np.pi * gain * volts * (np.clip(time, start, end) - start)
        voltages.append(level)
    return time, np.sin(phase), voltages


# PHASE FIT

def test_phase_fit_reads_settled_steps():
    kicks = noise.kick_times(PERIOD)
    steps = 0.02 * np.sin(np.arange(len(kicks))) + 0.005
    transients = 0.004 * np.cos(np.arange(len(kicks)))
    time, difference, _ = synthetic_tank(kicks, steps, transients)
    first = noise.segments(PERIOD)[0][1]
    fit = noise.phase_fit(time, difference, kicks, end=first)
    assert fit["steps"] == pytest.approx(steps, abs=5e-4)
    assert fit["transients"] == pytest.approx(transients, abs=1e-3)
    assert fit["decay_s"] == pytest.approx(1.5e-9, rel=0.15)
    assert fit["period"] == pytest.approx(PERIOD, rel=1e-3)
    # The phase read at each kick, before its own step
    chirp = 2 * np.pi * np.array(kicks) / PERIOD * (1 + 2e-4 * np.array(kicks) / time[-1])
    assert np.allclose(np.angle(np.exp(1j * (fit["phases"] - chirp))), 0, atol=0.15)


def test_segment_steps_cancel_a_linear_drift():
    plan = noise.segments(PERIOD)
    changes = {"fine_bit2": -0.6e6, "prop_half": -0.11e6, "tail_gate": -0.8e6, "fine_vbias": 0.1e6,
               "prop_vbias": -0.05e6, "vpin": -0.7e6}
    time = np.arange(plan[0][1] - 1e-9, plan[-1][3], PERIOD / 50)
    frequency = 4.8e9 + 2e12 * (time - time[0])
    levels = {name: np.full_like(time, 0.5) for name in changes}
    for name, begin, _, end in plan:
        if name:
            inside = (time >= begin) & (time < end)
            frequency[inside] += changes[name]
            levels[name][inside] += 0.01 if name in noise.LINES else -1.14
    phase = 2 * np.pi * np.r_[0.0, np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(time))]
    steps, swings = noise.segment_steps(time, np.sin(phase), plan, levels)
    for name, change in changes.items():
        assert steps[name] == pytest.approx(change, abs=5e3), name
    assert swings["tail_gate"] == pytest.approx(0.01, rel=1e-6)
    assert swings["prop_half"] == pytest.approx(-1.14, rel=1e-6)
    with pytest.raises(BenchFailure):
        noise.segment_steps(time, np.sin(phase), plan[:2], levels)


def test_window_frequency_needs_crossings():
    time = np.arange(0, 5e-9, PERIOD / 50)
    difference = np.sin(2 * np.pi * 4.9e9 * time)
    assert noise.window_frequency(time, difference, 1e-9, 3e-9) == pytest.approx(4.9e9, rel=1e-6)
    with pytest.raises(BenchFailure):
        noise.window_frequency(time, difference, 1e-9, 1.3e-9)


def test_phase_fit_sign_of_advance():
    kicks = noise.kick_times(PERIOD)
    time, difference, _ = synthetic_tank(kicks, [0.03] * len(kicks))
    fit = noise.phase_fit(time, difference, kicks)
    assert np.all(fit["steps"] > 0.028)
    assert noise.phase_fit(time, difference, kicks)["steps"] == pytest.approx([0.03] * len(kicks), abs=1e-3)
    time, difference, _ = synthetic_tank(kicks, [-0.03] * len(kicks))
    assert np.all(noise.phase_fit(time, difference, kicks)["steps"] < -0.028)


def test_phase_fit_without_enough_cycles_fails():
    kicks = noise.kick_times(PERIOD)
    time, difference, _ = synthetic_tank(kicks, [0.01] * len(kicks))
    late = time > kicks[0] - 1e-9
    with pytest.raises(BenchFailure):
        noise.phase_fit(time[late], difference[late], kicks)
    with pytest.raises(BenchFailure):
        noise.phase_fit(time, difference, kicks, end=kicks[-1] + 0.5e-9)


def test_settled_share_of_a_slow_transient():
    fit = {"transients": np.array([0.002, -0.004]), "steps": np.array([0.02, 0.01]), "decay_s": 1e-9}
    assert noise.settled_share(fit, 2e-9) == pytest.approx(0.004 * math.exp(-2) / math.sqrt(2.5e-4), rel=1e-9)


def test_moment_phases_quarter_cycle():
    time = np.arange(0, 5e-9, PERIOD / 100)
    difference = np.sin(2 * np.pi * time / PERIOD)
    phases = noise.moment_phases(time, difference, [2 * PERIOD + PERIOD / 4, 3 * PERIOD + 3 * PERIOD / 4])
    assert phases == pytest.approx([math.pi / 2, 3 * math.pi / 2], abs=0.01)
    with pytest.raises(BenchFailure):
        noise.moment_phases(time, difference, [time[-1]])


def test_fourier_fit_round_trip():
    phases = np.linspace(0, 2 * np.pi, 8, endpoint=False) + 0.1
    values = 1.0 + 2.0 * np.cos(phases) - 0.5 * np.sin(3 * phases)
    coefficients = noise.fourier_fit(phases, values, harmonics=3)
    assert noise.fourier_value(coefficients, [0.0, 1.0]) == pytest.approx([3.0, 1 + 2 * np.cos(1) - 0.5 * np.sin(3)])


# NETLIST AND DECK OUTPUT

NETLIST = """
.subckt inner a b vss
xr a mid vss rppd w=1u l=2u $ mid is internal
xc mid b cap_cmim w=1u l=1u
.ends inner
.subckt outer p n vdd vss
xi p node vss inner
xm node n vdd vdd sg13_lv_pmos w=1u l=1u
.ends outer
"""


def test_held_nodes_walks_the_hierarchy():
    nodes = noise.held_nodes(NETLIST, ["vvdd vdd 0 1.2", "xtop tankp free vdd 0 outer"], {"tankp", "vdd", "0"})
    assert nodes == ["free", "xtop.node", "xtop.xi.mid"]
    with pytest.raises(BenchFailure):
        noise.held_nodes(NETLIST, ["xother a b unknown_cell"], set())


def test_read_held_orders_and_fails_on_a_missing_measure():
    log = "hold_1_0 = 2.0\nhold_0_1 =  3.5e-01\nhold_0_0 = 1.0\nhold_1_1 = 4.0\n"
    assert noise.read_held(log, 2, 2).tolist() == [[1.0, 0.35], [2.0, 4.0]]
    with pytest.raises(BenchFailure):
        noise.read_held(log.replace("hold_1_1 = 4.0\n", ""), 2, 2)


def test_measured_missing_fails():
    assert noise.measured("edge_slope          =  8.2e+09\n", "edge_slope") == 8.2e9
    with pytest.raises(BenchFailure):
        noise.measured("edge_slope failed!\n", "edge_slope")


def test_read_spectrum_squares_and_checks_the_grid(tmp_path):
    path = tmp_path / "low0.txt"
    grid = np.array([1e3, 1e4, 1e5])
    path.write_text("".join(f" {f:.8e}  {2e-9:.8e} \n" for f in grid))
    _, density = noise.read_spectrum(path, grid)
    assert density == pytest.approx([4e-18] * 3)
    with pytest.raises(BenchFailure):
        noise.read_spectrum(path, np.array([1e3, 1e4]))
    with pytest.raises(ValueError):
        noise.read_spectrum(tmp_path / "missing.txt")


# FLICKER AND DENSITIES

def test_flicker_fm_coherent_over_the_cycle():
    grid = np.array([1e3, 1e4])
    carrier = np.array([1e-22, 1e-22])
    low = carrier[:, None] + np.array([[4e-20, 4e-21], [1e-20, 1e-21]])
    weights = np.array([1e12, 3e12])
    found = noise.flicker_fm(grid, low, carrier, weights)
    expected = ((1e12 * 2e-10 + 3e12 * 1e-10) / 2) ** 2 / (2 * math.pi) ** 2
    assert found[0] == pytest.approx(expected, rel=1e-9)
    assert found[1] == pytest.approx(expected / 10, rel=1e-9)
    # Opposite signs over the cycle cancel, as a DC term does
    assert noise.flicker_fm(grid, low, carrier, np.array([1e12, -2e12]))[0] == pytest.approx(0.0, abs=1e-30)


def test_one_over_f_and_white_fit():
    grid = noise.low_frequencies()
    assert noise.one_over_f(grid, 5e8 / grid) == pytest.approx(5e8, rel=1e-9)
    with pytest.raises(ValueError):
        noise.one_over_f(grid, 5e8 / grid, band=(2e3, 2.1e3))
    white, flicker, corner = noise.white_and_flicker(grid, 2e3 + 4e8 / grid)
    assert white == pytest.approx(2e3, rel=1e-3)
    assert flicker == pytest.approx(4e8, rel=1e-3)
    assert corner == pytest.approx(2e5, rel=2e-3)


def test_aperture_variance_of_white_noise():
    frequency = np.logspace(3, 13, 4001)
    variance = noise.aperture_variance(frequency, np.full_like(frequency, 1e-16), 15e-12)
    assert variance == pytest.approx(1e-16 / (2 * 15e-12), rel=0.02)
    assert noise.aperture_variance(frequency, np.full_like(frequency, 1e-16), 30e-12) == pytest.approx(variance / 2,
                                                                                                     rel=0.03)


# REFERENCE, SEQUENCES AND SIGMA-DELTA

def test_sigma_delta_flat_below_rate():
    lsb = 0.14e6
    low = noise.sigma_delta_phase([1e4], lsb)[0]
    expected = lsb ** 2 / 12 * 2 / noise.SIGMA_DELTA_RATE * (2 * math.pi / noise.SIGMA_DELTA_RATE) ** 2
    assert low == pytest.approx(expected, rel=1e-6)
    assert noise.sigma_delta_phase([1e4], 2 * lsb)[0] == pytest.approx(4 * low, rel=1e-9)


def test_reference_profile_points():
    offsets, levels = noise.reference_profile()
    assert np.interp(4, np.log10(offsets), levels) == pytest.approx(-125)
    assert levels[-1] == -150
    assert (levels[2] - levels[1]) / math.log10(offsets[2] / offsets[1]) == pytest.approx(-20, abs=0.01)


def test_reference_sequence_seeded_and_sized():
    first = noise.reference_phase_sequence(1 << 15)
    assert np.array_equal(first, noise.reference_phase_sequence(1 << 15))
    assert not np.array_equal(first, noise.reference_phase_sequence(1 << 15, seed=3))
    found = measure.jitter_from_time_error(first, F_REF, 10e3, 40e6)
    offsets, levels = noise.reference_profile()
    expected = measure.jitter_from_phase_noise(offsets, levels, F_REF, 10e3, 40e6)
    assert found == pytest.approx(expected, rel=0.15)


def test_shaped_sequence_white_variance():
    sequence = noise.shaped_sequence(1 << 16, 1e6, lambda f: np.full_like(f, 2e-6), 5)
    assert np.var(sequence) == pytest.approx(2e-6 * 1e6 / 2, rel=0.05)


# LOOP

def test_bang_bang_loop_tracks_a_reference_step():
    count = 200
    reference = np.full(count, 5e-12)
    quiet = np.zeros(count)
    output, error = noise.bang_bang_loop(reference, quiet, quiet, quiet, 0.2e-12, 0.0)
    assert output[10] == pytest.approx(2e-12)
    assert abs(np.mean(output[100:]) - 5e-12) < 0.2e-12
    assert np.max(np.abs(error[100:])) <= 0.2e-12 + 1e-18
    falling, _ = noise.bang_bang_loop(-reference, quiet, quiet, quiet, 0.2e-12, 0.0)
    assert falling[10] == pytest.approx(-2e-12)


def test_bang_bang_integral_waits_its_latency():
    count = 20
    reference = np.full(count, 1e-9)
    quiet = np.zeros(count)
    output, _ = noise.bang_bang_loop(reference, quiet, quiet, quiet, 0.0, 1e-15, latency=3)
    assert output[3] == 0.0
    assert output[4] == pytest.approx(1e-15)
    assert output[5] == pytest.approx(3e-15)


def test_loop_bandwidth_of_the_proportional_path():
    offsets = np.logspace(4, 7.8, 400)
    gain, proportional = 1.5e12, 0.05e-12
    opened = noise.loop_transfer(offsets, gain, proportional, 0.0)
    found = noise.bandwidth(offsets, np.abs(opened / (1 + opened)) ** 2)
    # A first-order loop correcting a share g of its error a cycle falls through -3 dB near g F_REF / 2 pi.
    share = gain * proportional
    assert found == pytest.approx(share * F_REF / (2 * math.pi), rel=0.1)
    doubled = noise.loop_transfer(offsets, 2 * gain, proportional, 0.0)
    assert noise.bandwidth(offsets, np.abs(doubled / (1 + doubled)) ** 2) > 1.8 * found


def sources(**changes):
    grid = noise.low_frequencies()
    base = {
        "corner": "slow",
        "vco_white_fm_hz2_per_hz": 2e3,
        "vco_flicker_fm_hz3_per_hz": 2e3 * 100e3,
        "line_grid_hz": grid.tolist(),
        "line_fm_hz2_per_hz": {"vpin": (1e3 + 1e8 / grid).tolist(), "tail_gate": (10 + 0 * grid).tolist()},
        "detector_noise_s": 120e-15,
        "fine_lsb_hz": 0.14e6,
        "prop_half_hz": 0.112e6,
    }
    return base | changes


def test_oscillator_fm_parts():
    parts = noise.oscillator_fm(sources(), [1e4, 1e6])
    assert parts["tank, white"] == pytest.approx([2e3, 2e3])
    assert parts["tank, flicker"] == pytest.approx([2e4, 2e2])
    assert parts["vpin"] == pytest.approx([1e3 + 1e4, 1e3 + 1e2], rel=0.02)


def test_loop_steps_from_the_measured_steps():
    proportional, integral = noise.loop_steps(sources())
    assert proportional == pytest.approx(0.112e6 / F_LO / F_REF)
    assert proportional == pytest.approx(0.1556e-12, rel=1e-3)
    assert integral == pytest.approx(0.14e6 / 256 / F_LO / F_REF)


def test_budget_sum_and_shares():
    offsets, levels, jitter = noise.budget(sources())
    parts = [name for name in levels if name not in ("oscillator, free", "sum")]
    assert jitter["sum"] ** 2 == pytest.approx(sum(jitter[name] ** 2 for name in parts), rel=1e-2)
    free = measure.jitter_from_phase_noise(offsets, levels["oscillator, free"], F_LO, *noise.BAND)
    assert free > jitter["oscillator vpin"]
    assert 0 < jitter["limit cycle"] < 1e-12
    louder, _, more = noise.budget(sources(detector_noise_s=240e-15))[0], None, noise.budget(sources(
        detector_noise_s=240e-15))[2]
    assert more["detector"] > 1.5 * jitter["detector"]


def test_budget_without_a_source_fails():
    broken = sources()
    del broken["prop_half_hz"]
    with pytest.raises(KeyError):
        noise.budget(broken)


def test_budget_lines_are_figures():
    lines, _ = noise.budget_lines(sources())
    assert lines[0].startswith("# ")
    for line in lines[1:]:
        assert re.fullmatch(r"[a-z0-9_]+ = -?[0-9.]+(e[+-]?[0-9]+)?|[a-z0-9_]+ = nan", line), line
    assert any(line.startswith("budget_reference_ps = ") for line in lines)
    assert any(line.startswith("budget_limit_cycle_ps = ") for line in lines)


def test_late_read_agrees_on_a_settled_tank():
    kicks = noise.kick_times(PERIOD)
    steps = 0.02 * np.cos(np.arange(len(kicks)))
    transients = 0.006 * np.sin(np.arange(len(kicks)) + 0.5)
    time, difference, _ = synthetic_tank(kicks, steps, transients)
    first = noise.segments(PERIOD)[0][1]
    fit = noise.phase_fit(time, difference, kicks, end=first)
    assert noise.late_read(time, difference, kicks, fit, end=first) < 1e-3
    # A fit that ignores the recovery reads steps that the settled crossings disagree with
    fast = noise.phase_fit(time, difference, kicks, decays=[0.05e-9], end=first)
    assert noise.late_read(time, difference, kicks, fast, end=first) > 2e-3


class StubCorner:
    name = "slow"
    vdd = 1.14
    header = Path("header.spice")
    netlist = Path("cells.spice")


def test_isf_deck_places_every_event_and_measure():
    held = ["vpin", "xcore.line", "xcore.tail"]
    deck, kicks, plan, moments = noise.isf_deck(StubCorner(), 10, 133, 7, PERIOD, held)
    assert len(re.findall(r"^meas tran hold_", deck, re.M)) == len(held) * noise.PHASES
    assert deck.count("istep") == len(noise.LINES)
    starts = [start for _, start, _, _ in plan]
    assert starts[0] >= kicks[-1] + noise.ISF_SPACING * PERIOD * 0.999
    assert [end for _, _, _, end in plan[:-1]] == pytest.approx(starts[1:], abs=1e-15)
    assert [name for name, _, _, _ in plan[1::2]] == list(noise.CODE_LINES) + list(noise.LINES)
    assert all(name is None for name, _, _, _ in plan[::2])
    pulses = re.findall(r"^istep\d+ 0 \S+ pwl\(((?:\S+ \S+ ?){5})\)$", deck, re.M)
    assert len(pulses) == len(noise.LINES)
    assert re.search(r"^tran \S+ (\S+)", deck, re.M)[1] == f"{plan[-1][3]:.6e}"
    assert moments[-1] < kicks[0]
    assert "option klu" in deck
    with pytest.raises(ValueError):
        noise.isf_deck(StubCorner(), 10, 133, 16, PERIOD, held)


def test_bang_bang_hysteresis_holds_the_previous_decision():
    reference = np.array([0.0, 0.3e-12, -0.3e-12, -0.3e-12, 0.0])
    quiet = np.zeros(reference.size)
    plain, _ = noise.bang_bang_loop(reference, quiet, quiet, quiet, 1e-15, 0.0)
    sticky, _ = noise.bang_bang_loop(reference, quiet, quiet, quiet, 1e-15, 0.0, hysteresis=1e-12)
    # Without hysteresis the decisions follow the sign (down, up, down, down); with it the first up holds.
    assert np.sign(np.diff(plain)).tolist() == [-1, 1, -1, -1]
    assert np.sign(np.diff(sticky)).tolist() == [1, 1, 1, 1]
