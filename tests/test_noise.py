import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import measure  # noqa: E402
import noise  # noqa: E402


def synthetic_tank(kicks, steps, period=1 / 4.8e9, drift=2e-4, stop=40e-9):
    """Differential tank voltage whose phase steps by the given radians at each kick, with a slow drift."""
    time = np.arange(0, stop, period / 50)
    phase = 2 * np.pi * time / period * (1 + drift * time / stop)
    for kick, value in zip(kicks, steps):
        phase += value * (time > kick)
    return time, np.sin(phase)


def test_phase_steps_recovers_known_steps():
    period = 1 / 4.8e9
    kicks = noise.kick_times(period)
    steps = 0.02 * np.sin(np.arange(len(kicks)))
    time, difference = synthetic_tank(kicks, steps, period, stop=kicks[-1] + 6 * period)
    phases, found, measured, residual = noise.phase_steps(time, difference, kicks)
    assert found == pytest.approx(steps, abs=1e-3)
    assert measured == pytest.approx(period, rel=1e-3)
    # The synthetic phase at each kick, before its own step
    chirp = 2 * np.pi * np.array(kicks) / period * (1 + 2e-4 * np.array(kicks) / time[-1])
    expected = chirp + np.r_[0, np.cumsum(steps)[:-1]]
    assert np.allclose(np.angle(np.exp(1j * (phases - expected))), 0, atol=0.05)


def test_phase_steps_sign_of_advance():
    period = 1 / 4.8e9
    kicks = noise.kick_times(period)
    time, difference = synthetic_tank(kicks, [0.03] * len(kicks), period, stop=kicks[-1] + 6 * period)
    _, found, _, _ = noise.phase_steps(time, difference, kicks)
    assert np.all(found > 0.025)


def test_fourier_fit_round_trip():
    phases = np.linspace(0, 2 * np.pi, 24, endpoint=False) + 0.1
    values = 1.0 + 2.0 * np.cos(phases) - 0.5 * np.sin(3 * phases)
    coefficients = noise.fourier_fit(phases, values)
    assert noise.fourier_value(coefficients, [0.0, 1.0]) == pytest.approx([3.0, 1 + 2 * np.cos(1) - 0.5 * np.sin(3)])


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
    # 1/f^2 between 10 kHz and the floor
    assert (levels[2] - levels[1]) / math.log10(offsets[2] / offsets[1]) == pytest.approx(-20, abs=0.01)


def test_reference_sequence_seeded_and_sized():
    first = noise.reference_phase_sequence(1 << 15)
    assert np.array_equal(first, noise.reference_phase_sequence(1 << 15))
    assert not np.array_equal(first, noise.reference_phase_sequence(1 << 15, seed=3))
    found = measure.jitter_from_time_error(first, noise.F_REF, 10e3, 40e6)
    offsets, levels = noise.reference_profile()
    expected = measure.jitter_from_phase_noise(offsets, levels, noise.F_REF, 10e3, 40e6)
    assert found == pytest.approx(expected, rel=0.15)


def test_budget_total_is_sum_of_sources():
    sources = {"vco_white_fm_hz2_per_hz": 2e3, "detector_noise_s": 20e-15, "fine_lsb_hz": 0.14e6}
    _, levels, jitter = noise.budget(sources)
    parts = ["oscillator in the loop", "reference", "detector", "sigma-delta"]
    assert jitter["total"] ** 2 == pytest.approx(sum(jitter[name] ** 2 for name in parts), rel=1e-3)
    assert jitter["oscillator, free"] > jitter["oscillator in the loop"]
