import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import measure  # noqa: E402

CASES = ROOT / "tests" / "cases" / "wrdata"
TIME = np.array([0.0, 0.25e-9, 0.5e-9, 0.75e-9, 1e-9])
SIGNAL_A = np.array([0.0, 0.25, 0.5, 0.75, 1.0])
SIGNAL_B = np.array([1.0, 0.5, 0.0, -0.5, -1.0])


# READ_WRDATA

@pytest.mark.parametrize("name", ["paired", "paired_names", "single", "single_names"])
def test_read_wrdata_layouts(name):
    time, a, b = measure.read_wrdata(CASES / f"{name}.txt", 2)
    assert np.array_equal(time, TIME)
    assert np.array_equal(a, SIGNAL_A)
    assert np.array_equal(b, SIGNAL_B)


@pytest.mark.parametrize("name", ["paired_names", "single_names"])
def test_read_wrdata_names_in_order(name):
    time, a, b = measure.read_wrdata(CASES / f"{name}.txt", ["v(a)", "v(b)"])
    assert np.array_equal(a, SIGNAL_A)
    assert np.array_equal(b, SIGNAL_B)
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / f"{name}.txt", ["v(b)", "v(a)"])


def test_read_wrdata_one_signal(tmp_path):
    path = tmp_path / "one.txt"
    path.write_text(" 0.0  1.5 \n 1e-12  2.5 \n 2e-12  -0.5 \n")
    time, value = measure.read_wrdata(path, 1)
    assert np.array_equal(time, [0.0, 1e-12, 2e-12])
    assert np.array_equal(value, [1.5, 2.5, -0.5])


def test_read_wrdata_from_ngspice_layout(tmp_path):
    # Paired layout of three signals, where the single-scale width would be four.
    path = tmp_path / "three.txt"
    lines = [f" {t:.8e}  {t * 1e9:.8e}  {t:.8e}  {-t * 1e9:.8e}  {t:.8e}  {2.0:.8e} " for t in TIME]
    path.write_text("\n".join(lines) + "\n")
    time, a, b, c = measure.read_wrdata(path, 3)
    assert np.allclose(a, TIME * 1e9)
    assert np.allclose(b, -TIME * 1e9)
    assert np.array_equal(c, np.full(5, 2.0))


@pytest.mark.parametrize("name", [
    "empty", "header_only", "short_line", "garbled", "nan", "time_back", "time_mismatch", "missing",
])
def test_read_wrdata_bad_files(name):
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / f"{name}.txt", 2)


@pytest.mark.parametrize("name", ["paired", "paired_names"])
@pytest.mark.parametrize("columns", [1, 3, 4, ["v(a)", "v(b)", "v(c)"]])
def test_read_wrdata_wrong_columns(name, columns):
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / f"{name}.txt", columns)


def test_read_wrdata_names_without_header():
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / "paired.txt", ["v(a)", "v(b)"])


def test_read_wrdata_repeated_time(tmp_path):
    path = tmp_path / "repeat.txt"
    path.write_text(" 0.0  1.0 \n 1e-12  2.0 \n 1e-12  3.0 \n 2e-12  4.0 \n")
    with pytest.raises(ValueError):
        measure.read_wrdata(path, 1)
    time, value = measure.read_wrdata(path, 1, repeated="last")
    assert np.allclose(time, [0.0, 1e-12, 2e-12])
    assert np.allclose(value, [1.0, 3.0, 4.0])


def test_read_wrdata_repeated_time_backwards(tmp_path):
    path = tmp_path / "back.txt"
    path.write_text(" 0.0  1.0 \n 2e-12  2.0 \n 2e-12  3.0 \n 1e-12  4.0 \n")
    with pytest.raises(ValueError):
        measure.read_wrdata(path, 1, repeated="last")
    with pytest.raises(ValueError):
        measure.read_wrdata(path, 1, repeated="sometimes")


# CROSSINGS

def test_crossings_triangle():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([-1.0, 1.0, -1.0, 1.0, -1.0])
    assert np.allclose(measure.crossings(t, v, 0.5, "rise"), [0.75, 2.75])
    assert np.allclose(measure.crossings(t, v, 0.5, "fall"), [1.25, 3.25])
    assert np.allclose(measure.crossings(t, v, -0.5, "rise"), [0.25, 2.25])


def test_crossings_uneven_steps():
    t = np.array([0.0, 1.0, 4.0])
    v = np.array([0.0, 1.0, -2.0])
    assert np.allclose(measure.crossings(t, v, 0.5, "rise"), [0.5])
    assert np.allclose(measure.crossings(t, v, 0.5, "fall"), [1.5])


def test_crossings_sample_on_level():
    t = np.arange(5.0)
    v = np.array([-1.0, 0.0, -1.0, 0.0, 1.0])
    assert np.allclose(measure.crossings(t, v, 0.0, "rise"), [1.0, 3.0])
    assert np.allclose(measure.crossings(t, v, 0.0, "fall"), [1.0])


def test_crossings_none():
    assert measure.crossings([0.0, 1.0, 2.0], [0.1, 0.2, 0.3], 0.0, "rise").size == 0


@pytest.mark.parametrize("t, v, edge", [
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], "up"),
    ([0.0, 1.0, 2.0], [0.0, 1.0], "rise"),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0], "rise"),
    ([0.0, 2.0, 1.0], [-1.0, 1.0, -1.0], "rise"),
    ([0.0], [1.0], "rise"),
])
def test_crossings_bad_input(t, v, edge):
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.0, edge)


# FREQUENCY

def test_frequency_sine():
    f = 4.8e9
    t = np.arange(0, 40 * 200) / (200 * f)
    v = np.sin(2 * np.pi * f * t + 0.3)
    assert measure.frequency(t, v) == pytest.approx(f, rel=1e-6)


def test_frequency_level_and_offset():
    f = 150e6
    t = np.arange(0, 10 * 100) / (100 * f)
    v = 0.6 + 0.6 * np.sin(2 * np.pi * f * t)
    assert measure.frequency(t, v, level=0.6) == pytest.approx(f, rel=1e-6)


def test_frequency_after_start():
    # 4 GHz for 5 ns, then 5 GHz.
    t = np.linspace(0, 15e-9, 150001)
    phase = np.where(t < 5e-9, 4e9 * t, 4e9 * 5e-9 + 5e9 * (t - 5e-9))
    v = np.sin(2 * np.pi * phase)
    assert measure.frequency(t, v, start=5.1e-9) == pytest.approx(5e9, rel=1e-5)
    assert measure.frequency(t, v) == pytest.approx(4.6e9, rel=0.02)


def test_frequency_too_few_crossings():
    t = np.linspace(0, 2.2, 221)
    v = np.sin(2 * np.pi * t)
    with pytest.raises(ValueError):
        measure.frequency(t, v)
    with pytest.raises(ValueError):
        measure.frequency(np.linspace(0, 10, 1001), np.sin(2 * np.pi * np.linspace(0, 10, 1001)), start=8.5)


# EDGE OFFSETS

PERIOD = 1 / 75e6


@pytest.mark.parametrize("expected", [
    [2e-12, -1e-12, 3e-12, -0.5e-9],
    [-0.5e-9, 3e-12, -1e-12, 2e-12],
])
def test_edge_offsets_signed(expected):
    ref = np.arange(4) * PERIOD + 1e-9
    div = ref + np.array(expected)
    assert np.allclose(measure.edge_offsets(ref, div), expected, rtol=0, atol=1e-18)


def test_edge_offsets_ignores_edges_outside_span():
    ref = np.arange(3) * PERIOD
    div = np.concatenate([[-0.8 * PERIOD], ref + 4e-12, [ref[-1] + 0.9 * PERIOD]])
    assert np.allclose(measure.edge_offsets(ref, div), [4e-12] * 3, rtol=0, atol=1e-18)


def test_edge_offsets_divider_late_is_positive():
    offsets = measure.edge_offsets([0.0, 10.0, 20.0], [1.0, 11.0, 21.0])
    assert np.allclose(offsets, [1.0, 1.0, 1.0])
    offsets = measure.edge_offsets([1.0, 11.0, 21.0], [0.0, 10.0, 20.0])
    assert np.allclose(offsets, [-1.0, -1.0, -1.0])


@pytest.mark.parametrize("ref, div", [
    ([0.0, 10.0, 20.0, 30.0], [1.0, 11.0, 31.0]),           # missing divider edge
    ([0.0, 10.0, 20.0], [1.0, 6.0, 11.0, 21.0]),              # extra divider edge
    ([0.0, 10.0, 14.0, 30.0], [1.0, 12.0, 31.0]),            # one divider edge for two
    ([0.0, 10.0, 20.0], [1.0, 15.0, 21.0]),                   # exactly half a period
    ([0.0, 10.0, 20.0], [1.0, 16.0, 21.0]),                   # beyond half a period
    ([0.0], [0.5]),                                           # no period
    ([0.0, 10.0, 20.0], []),
    ([0.0, 10.0, np.nan], [1.0, 11.0, 21.0]),
    ([0.0, 20.0, 10.0], [1.0, 11.0, 21.0]),
])
def test_edge_offsets_unpaired(ref, div):
    with pytest.raises(ValueError):
        measure.edge_offsets(ref, div)


# FIRST ZERO CROSSING

@pytest.mark.parametrize("offsets, index", [
    ([3.0, 2.0, 1.0, -1.0, -2.0], 3),
    ([-3.0, -2.0, 1.0, 2.0], 2),
    ([2.0, 0.0, -1.0], 2),
    ([1.0, -1.0], 1),
    ([1.0, 2.0, 3.0], None),
    ([-1e-12], None),
])
def test_first_zero_crossing(offsets, index):
    assert measure.first_zero_crossing(offsets) == index


@pytest.mark.parametrize("offsets", [[], [0.0, 1.0, -1.0], [1.0, np.nan, -1.0]])
def test_first_zero_crossing_bad_input(offsets):
    with pytest.raises(ValueError):
        measure.first_zero_crossing(offsets)


# WANDER

@pytest.mark.parametrize("offsets, expected", [
    ([1.0, -2.0, 5.0, 0.0], 7.0),
    ([5.0, 0.0, -2.0, 1.0], 7.0),
    ([-3.0, -1.0], 2.0),
    ([-1.0, -3.0], 2.0),
    ([4.0], 0.0),
])
def test_wander(offsets, expected):
    assert measure.wander(offsets) == pytest.approx(expected)


@pytest.mark.parametrize("offsets", [[], [1.0, np.nan]])
def test_wander_bad_input(offsets):
    with pytest.raises(ValueError):
        measure.wander(offsets)


# CORRECTION RATE

def test_correction_rate_line():
    offsets = 5e-12 - 0.4e-12 * np.arange(20)
    assert measure.correction_rate(offsets) == pytest.approx(-0.4, rel=1e-9)
    assert measure.correction_rate(offsets[::-1]) == pytest.approx(0.4, rel=1e-9)


def test_correction_rate_least_squares():
    # Equal end points, so a two-point slope would give zero.
    offsets = np.array([0.0, 0.0, 0.0, 3.0, 0.0]) * 1e-12
    assert measure.correction_rate(offsets) == pytest.approx(0.3, rel=1e-9)


@pytest.mark.parametrize("offsets", [[], [1e-12], [1e-12, np.nan, 2e-12]])
def test_correction_rate_bad_input(offsets):
    with pytest.raises(ValueError):
        measure.correction_rate(offsets)


# DIVIDER COUNT

def test_divider_count_steady():
    inputs = np.arange(100) * 1.0
    outputs = np.arange(3, 90, 4) + 0.3
    assert measure.divider_count(inputs, outputs) == [4] * (outputs.size - 1)


@pytest.mark.parametrize("outputs, counts", [
    ([0.5, 3.5, 8.5, 10.5], [3, 5, 2]),
    ([0.5, 5.5, 8.5, 10.5], [5, 3, 2]),
])
def test_divider_count_uneven(outputs, counts):
    assert measure.divider_count(np.arange(12) * 1.0, outputs) == counts


def test_divider_count_edge_on_output_time():
    assert measure.divider_count([0.0, 1.0, 2.0, 3.0], [1.0, 2.5]) == [2]


@pytest.mark.parametrize("inputs, outputs", [
    ([0.0, 1.0, 2.0], [0.5]),
    ([0.0, 2.0, 1.0], [0.5, 2.5]),
    ([0.0, 1.0, 2.0], [2.5, 0.5]),
    ([], [0.5, 2.5]),
])
def test_divider_count_bad_input(inputs, outputs):
    with pytest.raises(ValueError):
        measure.divider_count(inputs, outputs)


# JITTER INTEGRATION

CARRIER = 4.8e9


def test_jitter_flat_profile():
    # Flat -100 dBc/Hz over 10 kHz to 40 MHz: 2 * 1e-10 * (40e6 - 10e3) rad^2.
    expected = math.sqrt(2e-10 * (40e6 - 10e3)) / (2 * math.pi * CARRIER)
    found = measure.jitter_from_phase_noise([1e3, 1e8], [-100, -100], CARRIER, 10e3, 40e6)
    assert found == pytest.approx(expected, rel=1e-9)
    assert found == pytest.approx(2.965e-12, rel=1e-3)


def test_jitter_slope_and_band_order():
    # -125 dBc/Hz at 10 kHz falling as 1/f^2: integral of 2 L0 f0^2 / f^2 from f0 to f1.
    level = 10 ** -12.5
    expected = math.sqrt(2 * level * 1e4 ** 2 * (1 / 1e4 - 1 / 1e6)) / (2 * math.pi * CARRIER)
    found = measure.jitter_from_phase_noise([1e4, 1e6], [-125, -165], CARRIER, 1e4, 1e6)
    assert found == pytest.approx(expected, rel=1e-9)
    with pytest.raises(ValueError):
        measure.jitter_from_phase_noise([1e4, 1e6], [-125, -165], CARRIER, 1e6, 1e4)


def test_jitter_grows_with_noise():
    quiet = measure.jitter_from_phase_noise([1e3, 1e8], [-110, -110], CARRIER, 1e4, 1e7)
    loud = measure.jitter_from_phase_noise([1e3, 1e8], [-104, -104], CARRIER, 1e4, 1e7)
    assert loud / quiet == pytest.approx(10 ** 0.3, rel=1e-9)


@pytest.mark.parametrize("offsets, levels, low, high", [
    ([1e3, 1e8], [-100], 1e4, 1e7),
    ([1e8, 1e3], [-100, -100], 1e4, 1e7),
    ([1e3, 1e8], [-100, float("nan")], 1e4, 1e7),
    ([1e5, 1e8], [-100, -100], 1e4, 1e7),
    ([1e3, 1e6], [-100, -100], 1e4, 1e7),
    ([0.0, 1e8], [-100, -100], 1e4, 1e7),
    ([1e3, 1e8], ["x", -100], 1e4, 1e7),
])
def test_jitter_profile_bad_input(offsets, levels, low, high):
    with pytest.raises(ValueError):
        measure.jitter_from_phase_noise(offsets, levels, CARRIER, low, high)


RATE = 150e6


def sine_errors(amplitude, offset, cycles=1 << 16):
    times = np.arange(cycles) / RATE
    return amplitude * np.sin(2 * np.pi * offset * times + 0.3)


@pytest.mark.parametrize("offset", [1.003e6, 20.01e6])
def test_jitter_from_sine_time_error(offset):
    found = measure.jitter_from_time_error(sine_errors(1e-12, offset), RATE)
    assert found == pytest.approx(1e-12 / math.sqrt(2), rel=0.01)


def test_jitter_from_time_error_ignores_tone_outside_band():
    errors = sine_errors(1e-12, 1.003e6) + sine_errors(3e-12, 60.02e6)
    assert measure.jitter_from_time_error(errors, RATE) == pytest.approx(1e-12 / math.sqrt(2), rel=0.01)


def test_jitter_from_time_error_sign_and_offset_free():
    errors = sine_errors(2e-12, 5.001e6)
    plain = measure.jitter_from_time_error(errors, RATE)
    assert measure.jitter_from_time_error(-errors + 7e-12, RATE) == pytest.approx(plain, rel=1e-9)
    assert plain == pytest.approx(2e-12 / math.sqrt(2), rel=0.01)


def test_jitter_from_white_time_error():
    generator = np.random.default_rng(5)
    sigma = 1e-12
    errors = generator.normal(0, sigma, 1 << 16)
    # White samples spread sigma^2 evenly over 0 to RATE/2.
    expected = sigma * math.sqrt((40e6 - 10e3) / (RATE / 2))
    assert measure.jitter_from_time_error(errors, RATE) == pytest.approx(expected, rel=0.03)


@pytest.mark.parametrize("errors, rate, low, high", [
    (np.zeros(8), RATE, 10e3, 40e6),
    (np.full(1 << 16, np.nan), RATE, 10e3, 40e6),
    (np.zeros(1000), RATE, 10e3, 40e6),
    (np.zeros(1 << 16), RATE, 10e3, 90e6),
    (np.zeros(1 << 16), -RATE, 10e3, 40e6),
    (np.zeros(1 << 16), RATE, 40e6, 10e3),
    (np.zeros((2, 1 << 15)), RATE, 10e3, 40e6),
])
def test_jitter_from_time_error_bad_input(errors, rate, low, high):
    with pytest.raises(ValueError):
        measure.jitter_from_time_error(errors, rate, low, high)


# AMPLITUDE AND SETTLING

def test_cycle_amplitudes_of_a_growing_sine():
    time = np.arange(0, 5e-9, 1 / (4.8e9 * 50))
    envelope = 0.6 * (1 - 0.5 * np.exp(-time / 1e-9))
    middles, amplitudes = measure.cycle_amplitudes(time, envelope * np.sin(2 * np.pi * 4.8e9 * time))
    expected = 0.6 * (1 - 0.5 * np.exp(-middles / 1e-9))
    assert middles.size == 22
    assert np.allclose(amplitudes, expected, rtol=0.02)
    # a factor of two in the amplitude shows
    _, doubled = measure.cycle_amplitudes(time, 2 * envelope * np.sin(2 * np.pi * 4.8e9 * time))
    assert np.allclose(doubled, 2 * amplitudes)


def test_cycle_amplitudes_refine_the_peak_between_samples():
    time = np.arange(0, 2e-9, 1 / (4.8e9 * 50)) + 1.3e-12
    _, amplitudes = measure.cycle_amplitudes(time, 0.5 * np.sin(2 * np.pi * 4.8e9 * time))
    assert np.allclose(amplitudes, 0.5, rtol=2e-4)


def test_cycle_amplitudes_need_two_periods():
    time = np.linspace(0, 0.15e-9, 40)
    with pytest.raises(ValueError):
        measure.cycle_amplitudes(time, np.sin(2 * np.pi * 4.8e9 * time))
    with pytest.raises(ValueError):
        measure.cycle_amplitudes(time, np.full(40, np.nan))


def test_settling_time_of_an_exponential():
    times = np.linspace(0, 100e-9, 2001)
    values = 0.5 * (1 + 0.2 * np.exp(-times / 5e-9))
    # within 1 % once 0.2 exp(-t / 5 ns) < 0.01, at 5 ns * ln 20
    found = measure.settling_time(times, values, 0.0, 0.01, final=0.5)
    assert found == pytest.approx(5e-9 * np.log(20), abs=0.1e-9)
    # from a later start, and an undershoot settles the same
    assert measure.settling_time(times, 1 - values, 10e-9, 0.01, final=0.5) == pytest.approx(
        5e-9 * np.log(20) - 10e-9, abs=0.1e-9)
    # the final value taken from the last fifth
    assert measure.settling_time(times, values, 0.0, 0.01) == pytest.approx(5e-9 * np.log(20), abs=0.2e-9)


def test_settling_time_fails_while_still_moving():
    times = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError):
        measure.settling_time(times, 0.5 + 0.05 * np.sin(times / 1e-9), 0.0, 0.01, final=0.5)
    with pytest.raises(ValueError):
        measure.settling_time(times[:3], times[:3], 0.0, 0.01)
    with pytest.raises(ValueError):
        measure.settling_time(times, times, 0.0, 2.0)


def test_window_frequency_reads_only_inside_its_window():
    time = np.arange(0, 20e-9, 1 / (4.8e9 * 50))
    frequency = np.where(time < 10e-9, 4.8e9, 4.9e9)
    signal = np.sin(2 * np.pi * np.cumsum(frequency) * (time[1] - time[0]))
    assert measure.window_frequency(time, signal, 2e-9, 9e-9) == pytest.approx(4.8e9, rel=1e-4)
    assert measure.window_frequency(time, signal, 11e-9, 19e-9) == pytest.approx(4.9e9, rel=1e-4)
    with pytest.raises(ValueError):
        measure.window_frequency(time, signal, 5e-9, 5.5e-9)
