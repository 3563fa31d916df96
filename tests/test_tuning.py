import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import tuning  # noqa: E402


def tank_impedance(frequency, inductance=1e-9, capacitance=1.1e-12, conductance=-2e-3):
    """Parallel LC with a negative conductance, as the tank at its operating point."""
    omega = 2 * np.pi * frequency
    return 1 / (conductance + 1j * omega * capacitance + 1 / (1j * omega * inductance))


def edges_at(frequency_of, start, stop):
    """Rising edges of a tone whose frequency follows frequency_of(time)."""
    edges = [start]
    while edges[-1] < stop:
        edges.append(edges[-1] + 1 / frequency_of(edges[-1]))
    return np.array(edges)


def runs_of(edges, cycles=tuning.SMOOTHING):
    return edges[:-cycles], edges[cycles:], cycles / (edges[cycles:] - edges[:-cycles])


# RESONANCE

def test_resonance_of_a_parallel_tank():
    frequency = np.linspace(3.6e9, 6.0e9, 121)
    expected = 1 / (2 * np.pi * np.sqrt(1e-9 * 1.1e-12))
    found = tuning.resonance(frequency, tank_impedance(frequency))
    assert abs(found - expected) < 20e3


def test_resonance_ignores_the_sign_of_the_conductance():
    frequency = np.linspace(3.6e9, 6.0e9, 121)
    lossy = tuning.resonance(frequency, tank_impedance(frequency, conductance=2e-3))
    active = tuning.resonance(frequency, tank_impedance(frequency, conductance=-2e-3))
    assert abs(lossy - active) < 1e3


def test_resonance_moves_down_with_capacitance():
    frequency = np.linspace(3.6e9, 6.0e9, 121)
    small = tuning.resonance(frequency, tank_impedance(frequency, capacitance=1.0e-12))
    large = tuning.resonance(frequency, tank_impedance(frequency, capacitance=1.2e-12))
    assert small / large == pytest.approx(np.sqrt(1.2), rel=1e-4)


def test_resonance_rejects_a_conjugated_sweep():
    # A swapped sign of the reactance gives a downward crossing only.
    frequency = np.linspace(3.6e9, 6.0e9, 121)
    with pytest.raises(ValueError):
        tuning.resonance(frequency, np.conj(tank_impedance(frequency)))


@pytest.mark.parametrize("case", ["outside", "short", "nan", "unsorted", "zero", "lengths"])
def test_resonance_bad_sweeps(case):
    frequency = np.linspace(3.6e9, 6.0e9, 121)
    impedance = tank_impedance(frequency)
    if case == "outside":
        frequency, impedance = frequency[:20], impedance[:20]
    elif case == "short":
        frequency, impedance = frequency[:2], impedance[:2]
    elif case == "nan":
        impedance[50] = np.nan
    elif case == "unsorted":
        frequency = frequency[::-1]
    elif case == "zero":
        impedance[10] = 0
    elif case == "lengths":
        impedance = impedance[:-1]
    with pytest.raises(ValueError):
        tuning.resonance(frequency, impedance)


# CYCLE FREQUENCY

def test_cycle_frequency_of_a_tone():
    time = np.arange(0, 10e-9, 1e-12)
    signal = np.sin(2 * np.pi * 4.8e9 * time + 0.3)
    starts, stops, frequency = tuning.cycle_frequency(time, signal)
    assert np.allclose(frequency, 4.8e9, rtol=1e-5)
    assert np.allclose(stops - starts, tuning.SMOOTHING / 4.8e9, rtol=1e-5)


def test_cycle_frequency_too_few_cycles():
    time = np.arange(0, 0.5e-9, 1e-12)
    with pytest.raises(ValueError):
        tuning.cycle_frequency(time, np.sin(2 * np.pi * 4.8e9 * time))


# SETTLED READ AND RESTORE

def exponential(step_time, before, after, tau):
    def frequency_of(time):
        if time < step_time:
            return before
        return after + (before - after) * np.exp(-(time - step_time) / tau)
    return frequency_of


def test_restore_of_an_exponential_step():
    # A 10 MHz fall with tau = 4 ns reaches 0.1 MHz after 4 ns x ln(100) = 18.4 ns.
    edges = edges_at(exponential(10e-9, 4.81e9, 4.80e9, 4e-9), 0.0, 60e-9)
    settled, restore = tuning.settled_read(*runs_of(edges), 10e-9, 60e-9)
    assert settled == pytest.approx(4.80e9, abs=2e3)
    assert restore == pytest.approx(18.4e-9, abs=0.6e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_restore_is_the_same_for_a_rise(sign):
    edges = edges_at(exponential(10e-9, 4.80e9 - sign * 5e6, 4.80e9, 2e-9), 0.0, 40e-9)
    settled, restore = tuning.settled_read(*runs_of(edges), 10e-9, 40e-9)
    assert settled == pytest.approx(4.80e9, abs=2e3)
    assert restore == pytest.approx(2e-9 * np.log(50), abs=0.6e-9)


def test_restore_of_a_clean_step_is_under_one_run():
    edges = edges_at(exponential(10e-9, 4.81e9, 4.80e9, 1e-15), 0.0, 30e-9)
    settled, restore = tuning.settled_read(*runs_of(edges), 10e-9, 30e-9)
    assert settled == pytest.approx(4.80e9, abs=1e3)
    assert 0 <= restore < (tuning.SMOOTHING + 1) / 4.8e9


def test_a_step_that_has_not_settled_fails():
    edges = edges_at(exponential(10e-9, 4.81e9, 4.80e9, 20e-9), 0.0, 40e-9)
    with pytest.raises(ValueError):
        tuning.settled_read(*runs_of(edges), 10e-9, 40e-9)


def test_a_slow_drift_fails():
    edges = edges_at(lambda time: 4.8e9 + 0.05e6 * time / 1e-9, 0.0, 40e-9)
    with pytest.raises(ValueError):
        tuning.settled_read(*runs_of(edges), 10e-9, 40e-9)


def test_settled_read_uses_only_its_own_segment():
    # The next segment runs 10 MHz higher from 30 ns and must not enter the read of 10 to 30 ns.
    edges = edges_at(lambda time: 4.79e9 if time < 30e-9 else 4.80e9, 0.0, 40e-9)
    settled, _ = tuning.settled_read(*runs_of(edges), 10e-9, 30e-9)
    assert settled == pytest.approx(4.79e9, abs=1e3)


@pytest.mark.parametrize("case", ["window_empty", "nan", "lengths", "backwards", "change_late"])
def test_settled_read_bad_input(case):
    starts, stops, frequency = runs_of(edges_at(lambda time: 4.8e9, 0.0, 30e-9))
    change, end = 5e-9, 30e-9
    if case == "window_empty":
        end = 60e-9
    elif case == "nan":
        frequency[-3] = np.nan
    elif case == "lengths":
        frequency = frequency[:-1]
    elif case == "backwards":
        stops = starts - 1e-12
    elif case == "change_late":
        change = 26e-9
    with pytest.raises(ValueError):
        tuning.settled_read(starts, stops, frequency, change, end)


# STEPS AND SPAN

def test_coarse_steps_and_local_steps():
    frequency = np.array([5.00e9, 4.99e9, 4.97e9, 4.96e9, 4.955e9])
    steps = tuning.coarse_steps(frequency)
    assert np.allclose(steps, [10e6, 20e6, 10e6, 5e6])
    assert np.allclose(tuning.local_steps(steps), [10e6, 20e6, 20e6, 10e6, 5e6])


def test_coarse_steps_must_fall():
    with pytest.raises(ValueError):
        tuning.coarse_steps([4.95e9, 4.96e9, 4.97e9])
    with pytest.raises(ValueError):
        tuning.coarse_steps([4.97e9, 4.96e9, 4.96e9])


def test_fine_span_picks_the_larger_step_either_side():
    low = np.array([5.00e9, 4.99e9, 4.97e9, 4.96e9])
    high = low + 30e6
    span, ranges, local = tuning.fine_span(low, high)
    assert np.allclose(ranges, 30e6)
    assert np.allclose(local, [10e6, 20e6, 20e6, 10e6])
    assert np.allclose(span, [3.0, 1.5, 1.5, 3.0])



@pytest.mark.parametrize("steps", [[20e6, 10e6, 10e6], [10e6, 10e6, 20e6]])
def test_fine_span_worst_in_either_order(steps):
    low = 5.0e9 - np.r_[0, np.cumsum(steps)]
    span, _, _ = tuning.fine_span(low, low + 30e6)
    assert span.min() == pytest.approx(1.5)
    assert span.max() == pytest.approx(3.0)


def test_fine_span_takes_the_larger_fine_end():
    low = np.array([5.00e9, 4.99e9, 4.98e9])
    high = np.array([5.03e9, 5.015e9, 5.01e9])      # 15 and 5 MHz steps at the top end
    span, _, local = tuning.fine_span(low, high)
    assert np.allclose(local, [15e6, 15e6, 10e6])
    assert np.allclose(span, [2.0, 25 / 15, 3.0])


def test_fine_span_bad_input():
    with pytest.raises(ValueError):
        tuning.fine_span([5.0e9, 4.99e9], [5.03e9])
    with pytest.raises(ValueError):
        tuning.fine_span([5.0e9, 4.99e9], [4.99e9, 5.02e9])


# CALIBRATION AND AGREEMENT

def synthetic_tables(offset=-0.002, thermometer=-4e-5, binary=-3e-5, fine_range=2e-4):
    """AC frequencies of a uniform bank and the transient that the four calibration terms give."""
    ac, truth = {}, {}
    for coarse in range(64):
        for fine in (0, 255):
            capacitance = 0.040 + 0.0005 * coarse - 0.0004 * fine / 255
            ac[(coarse, fine)] = capacitance ** -0.5 * 1e9
            off = thermometer * 4 * (15 - coarse // 4) + binary * (3 - coarse % 4)
            truth[(coarse, fine)] = ((ac[(coarse, fine)] / 1e9) ** -2 + offset + off + fine_range * fine / 255) ** -0.5 * 1e9
    return ac, truth


READ_CODES = [(0, 0), (0, 255), (3, 255), (4, 255), (59, 0), (60, 0), (63, 0), (63, 255)]


def test_off_units():
    thermometer, binary = tuning.off_units([0, 3, 4, 62, 63])
    assert list(thermometer) == [60, 60, 56, 0, 0]
    assert list(binary) == [3, 0, 3, 1, 0]


def test_calibration_recovers_known_terms():
    ac, truth = synthetic_tables()
    calibrated, terms = tuning.calibrate(ac, {code: truth[code] for code in READ_CODES})
    assert terms == pytest.approx([-0.002, -4e-5, -3e-5, 2e-4], rel=1e-6)
    assert all(calibrated[code] == pytest.approx(truth[code], rel=1e-9) for code in ac)


def test_calibration_sign_of_the_unit_terms():
    # Off units that hold less capacitance in oscillation make the steps grow, and more so for the thermometer.
    ac, truth = synthetic_tables(thermometer=-4e-5, binary=-1e-5)
    calibrated, terms = tuning.calibrate(ac, {code: truth[code] for code in READ_CODES})
    assert terms[1] < terms[2] < 0
    assert calibrated[(3, 255)] - calibrated[(4, 255)] > ac[(3, 255)] - ac[(4, 255)]
    assert calibrated[(3, 255)] - calibrated[(4, 255)] > calibrated[(2, 255)] - calibrated[(3, 255)]


@pytest.mark.parametrize("case", ["few", "missing", "same_units", "nan"])
def test_calibration_bad_input(case):
    ac, truth = synthetic_tables()
    reads = {code: truth[code] for code in READ_CODES}
    if case == "few":
        reads = {code: truth[code] for code in [(0, 255), (3, 255), (4, 255)]}
    elif case == "missing":
        reads[(64, 0)] = 4.3e9
    elif case == "same_units":
        # Codes 4k alone move the thermometer and binary units together.
        reads = {code: truth[code] for code in [(0, 0), (4, 255), (8, 0), (60, 255)]}
    elif case == "nan":
        reads[(4, 255)] = np.nan
    with pytest.raises(ValueError):
        tuning.calibrate(ac, reads)


def test_disagreement_share_and_worst():
    calibrated = {(3, 255): 5.130e9, (4, 255): 5.115e9, (59, 0): 4.405e9, (60, 0): 4.395e9}
    local = {4: 15e6, 60: 10e6}
    pairs = [((3, 255), (4, 255)), ((59, 0), (60, 0))]
    first = calibrated | {(4, 255): 5.1135e9}     # 1.5 MHz more on a 15 MHz step: 0.1
    second = calibrated | {(60, 0): 4.3970e9}     # 2 MHz less on a 10 MHz step: 0.2
    assert tuning.disagreement(calibrated, first, pairs, local) == pytest.approx(0.1)
    assert tuning.disagreement(calibrated, second, pairs, local) == pytest.approx(0.2)
    both = first | {(60, 0): 4.3970e9}
    assert tuning.disagreement(calibrated, both, pairs, local) == pytest.approx(0.2)
    assert tuning.disagreement(calibrated, both, pairs[::-1], local) == pytest.approx(0.2)


def test_disagreement_a_code_over_several_codes():
    calibrated = {(0, 255): 5.175e9, (3, 255): 5.130e9}
    reads = calibrated | {(3, 255): 5.133e9}            # 3 MHz less over three codes: 1 MHz a code on 10 MHz
    assert tuning.disagreement(calibrated, reads, [((0, 255), (3, 255))], {3: 10e6}) == pytest.approx(0.1)


def test_disagreement_missing_read():
    calibrated = {(3, 255): 5.130e9, (4, 255): 5.115e9}
    with pytest.raises(ValueError):
        tuning.disagreement(calibrated, {(3, 255): 5.13e9}, [((3, 255), (4, 255))], {4: 15e6})


# DECKS

def test_decks_read_every_calibration_code_once():
    codes = [(coarse, fine) for segments in tuning.DECKS.values() for coarse, fine, _ in segments]
    assert sorted(codes) == sorted(READ_CODES)


def test_decks_leave_room_for_the_hold_and_window():
    for segments in tuning.DECKS.values():
        for _, _, length in segments:
            assert length > tuning.WINDOW + tuning.HOLD


def test_worst_steps_are_adjacent_segments():
    sequences = [[(coarse, fine) for coarse, fine, _ in segments] for segments in tuning.DECKS.values()]
    for first, second in tuning.WORST_STEPS:
        assert any(list(zip(codes, codes[1:])).count((first, second)) == 1 for codes in sequences)



def test_no_deck_steps_fine_up_at_coarse_zero():
    for segments in tuning.DECKS.values():
        codes = [(coarse, fine) for coarse, fine, _ in segments]
        assert ((0, 0), (0, 255)) not in list(zip(codes, codes[1:]))
