import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import measure  # noqa: E402
import model_runs  # noqa: E402

RATE = 150e6


def low_pass(source, corner):
    """A one-pole filter on a sequence sampled at RATE, and its own transfer at a frequency."""
    pole = math.exp(-2 * math.pi * corner / RATE)
    output = np.zeros_like(source)
    for index in range(1, source.size):
        output[index] = pole * output[index - 1] + (1 - pole) * source[index]

    def transfer(frequency):
        return (1 - pole) / (1 - pole * np.exp(-2j * math.pi * frequency / RATE))
    return output, transfer


# LOCK TIME

def test_lock_time_from_start_to_first_rise():
    t = np.linspace(0, 10e-6, 1001)
    flag = (t >= 3e-6) & (t < 5e-6) | (t >= 7e-6)
    assert measure.lock_time(t, flag, 1e-6, 5e-6) == pytest.approx(2e-6, abs=1e-12)
    assert measure.lock_time(t, flag, 6e-6, 5e-6) == pytest.approx(1e-6, abs=1e-12)


def test_lock_time_fails_on_a_flag_high_at_start_late_or_garbled():
    t = np.linspace(0, 10e-6, 1001)
    flag = t >= 3e-6
    with pytest.raises(ValueError, match="already high"):
        measure.lock_time(t, flag, 4e-6, 5e-6)
    with pytest.raises(ValueError, match="no lock"):
        measure.lock_time(t, flag, 0.0, 2e-6)
    with pytest.raises(ValueError, match="booleans"):
        measure.lock_time(t, flag.astype(float), 0.0, 5e-6)
    with pytest.raises(ValueError):
        measure.lock_time(t[::-1], flag, 0.0, 5e-6)


# SAMPLES

def test_sample_at_reads_straight_lines_and_refuses_outside():
    t = np.array([0.0, 1.0, 3.0])
    values = np.array([0.0, 2.0, -2.0])
    assert measure.sample_at(t, values, [0.5, 2.0]) == pytest.approx([1.0, 0.0])
    with pytest.raises(ValueError, match="outside"):
        measure.sample_at(t, values, [3.5])


# TRANSFER AND BANDWIDTH

def test_transfer_of_a_gain_keeps_its_size_and_sign():
    source = np.random.default_rng(1).normal(size=8192)
    frequency, transfer = measure.phase_transfer(source, -2 * source, RATE, 1024)
    assert np.allclose(transfer, -2.0)
    assert frequency[0] == pytest.approx(RATE / 1024)


def test_bandwidth_of_a_one_pole_filter():
    source = np.random.default_rng(2).normal(size=65536)
    output, transfer = low_pass(source, 10e6)
    frequency, measured = measure.phase_transfer(source, output, RATE, 2048)
    expected = np.abs(transfer(frequency))
    assert np.abs(measured) == pytest.approx(expected, rel=0.05)
    fine = np.linspace(1e5, 70e6, 200000)
    exact = fine[np.nonzero(np.abs(transfer(fine)) > 1 / math.sqrt(2))[0][-1]]
    assert measure.bandwidth_3db(frequency, measured) == pytest.approx(exact, rel=0.03)
    # halving the corner halves the figure
    output, _ = low_pass(source, 5e6)
    half = measure.bandwidth_3db(*measure.phase_transfer(source, output, RATE, 2048))
    assert half == pytest.approx(0.5 * exact, rel=0.05)


def test_bandwidth_takes_the_highest_crossing_of_a_peaked_transfer():
    frequency = np.linspace(1e5, 60e6, 600)
    magnitude = np.where(frequency < 10e6, 1.0, np.where(frequency < 14e6, 0.6, np.where(frequency < 20e6, 1.2, 0.1)))
    assert 19.9e6 <= measure.bandwidth_3db(frequency, magnitude) < 20e6


def test_bandwidth_fails_on_a_transfer_that_never_crosses_or_is_garbled():
    frequency = np.linspace(1e5, 60e6, 600)
    with pytest.raises(ValueError, match="lowest"):
        measure.bandwidth_3db(frequency, np.full(600, 0.1))
    with pytest.raises(ValueError, match="highest"):
        measure.bandwidth_3db(frequency, np.ones(600))
    with pytest.raises(ValueError, match="finite"):
        measure.bandwidth_3db(frequency, np.r_[np.ones(599), np.nan])
    with pytest.raises(ValueError, match="two segments"):
        measure.phase_transfer(np.ones(100), np.ones(100), RATE, 64)
    with pytest.raises(ValueError, match="length"):
        measure.phase_transfer(np.ones(4096), np.ones(4095), RATE, 1024)


# REGISTER WRITES AND PINS

def test_spi_frame_sends_the_word_msb_first_on_rising_edges():
    events, end = model_runs.spi_frame(1e-6, 0x11, 0xA5C3)
    rises = [when for when, pin, level in events if pin == "spi_sclk" and level == 1]
    assert len(rises) == 24
    levels = {"spi_mosi": 0}
    bits = []
    for when, pin, level in sorted(events):
        if pin == "spi_sclk" and level == 1:
            bits.append(levels["spi_mosi"])
        levels[pin] = level
    word = int("".join(str(bit) for bit in bits), 2)
    assert word == (1 << 23) | (0x11 << 16) | 0xA5C3
    assert events[0] == (1e-6, "spi_csn", 0) and events[-1][1:] == ("spi_csn", 1)
    assert end == pytest.approx(1e-6 + 24.5 * model_runs.SPI_PERIOD)
    with pytest.raises(ValueError):
        model_runs.spi_frame(0.0, 0x80, 0)


def test_pin_table_holds_every_pin_and_refuses_bad_events():
    text = model_runs.pin_table([(1e-6, "enable", 1), (2e-6, "stby", 1), (2e-6, "spi_csn", 0)])
    rows = [line.split() for line in text.splitlines()]
    assert rows[0] == ["0.000000000000e+00", "0s", "0s", "0s", "1s", "0s"]
    assert rows[-1][1:] == ["1s", "1s", "0s", "0s", "0s"]
    assert len(rows) == 3
    with pytest.raises(ValueError):
        model_runs.pin_table([(1e-6, "enable", 2)])


def tables():
    low = np.array([5.1e9 - 11e6 * code for code in range(64)])
    parameters = {"fr_fit": 38e6, "k_pla": 0.1e6, "k_plb": 0.1e6, "k_paa": 4e6, "k_pab": 4e6, "tc": -0.6e6,
                  "t_fit": 25.0, "k_tail": 10e6, "tail_fit": 4}
    for code in range(64):
        parameters[f"fc{code}"] = float(low[code])
        parameters[f"fr{code}"] = 38e6
    return parameters


def test_code_for_lands_on_the_target_and_follows_the_drift():
    parameters = tables()
    coarse, fine = model_runs.code_for(parameters, 4.8e9, 25.0)
    assert abs(model_runs.frequency(parameters, coarse, fine, temperature=25.0) - 4.8e9) < 38e6 / 255
    assert abs(fine - 127.5) < 11e6 / (38e6 / 255)
    # 40 C warmer the oscillator runs 24 MHz slow, so the code moves up in frequency
    warm = model_runs.code_for(parameters, 4.8e9, 65.0)
    assert model_runs.frequency(parameters, *warm) > model_runs.frequency(parameters, coarse, fine) + 20e6
    with pytest.raises(model_runs.BenchFailure):
        model_runs.code_for(parameters, 6e9, 25.0)


def test_nominal_step_in_fine_lsb():
    assert model_runs.nominal_step(tables()) == round(11e6 / (38e6 / 255))


# THE MODEL IN TABLE MODE

from test_model import prepare_folder  # noqa: E402


def table_deck(parameters, levels, preset=0.0, phase=0.0, stop=1e-6, release=None, step=1e-9):
    nodes = ["f0", "f1", "f2", "f3", "f4", "f5", "f6", "f7", "pla", "plb", "paa", "pab", "div", "vdd", "0",
             "c0", "c1", "c2", "c3", "c4", "c5", "t0", "t1", "t2", "t3", "preset",
             "decision", "amp_en", "temp", "rph", "refph", "fnoise", "late", "div64", "amp_low", "amp_high", "tout"]
    sources = {name: 0.0 for name in nodes[:-6] if name not in ("div", "vdd", "0")}
    sources |= {name: 1.2 * value for name, value in levels.items()}
    sources |= {"preset": 1.2 * preset, "rph": phase}
    lines = ["* table mode", ".option method=trap", "vvdd vdd 0 1.2"]
    lines += [f"v{name} {name} 0 {value:.6g}" for name, value in sources.items()
              if not (name == "preset" and release is not None)]
    if release is not None:
        lines.append(f"vpreset preset 0 pwl(0 1.2 {release:.6e} 1.2 {release + 1e-12:.6e} 0)")
    lines += ["nvco " + " ".join(nodes) + " vco", ".model vco vco_div32 "
              + " ".join(f"{name}={value:.12g}" for name, value in parameters.items())]
    lines += [".control", "pre_osdi vco_div32.osdi", "save tout late div64 div", f"tran {step:g} {stop:g} 0 {step:g}",
              "wrdata table.txt tout late div64 div", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_table(folder, parameters, levels, **options):
    import subprocess
    (folder / "table.sp").write_text(table_deck(parameters, levels, **options))
    result = subprocess.run(["ngspice", "-b", "table.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return measure.read_wrdata(folder / "table.txt", 4, repeated="last")


@pytest.fixture(scope="module")
def table_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model_table")
    prepare_folder(folder)
    return folder


def table_parameters():
    parameters = {"tables": 1, "temp_input": 1, "fr_fit": 38e6, "tc": -0.6e6, "t_fit": 25, "k_tail": 10e6,
                  "tail_fit": 4, "k_pla": 0.1e6, "k_plb": 0.1e6, "k_paa": 4e6, "k_pab": 4e6, "hysteresis": 1e-12,
                  "flip": 2e-12}
    for code in range(64):
        parameters[f"fc{code}"] = 5.1e9 - 11e6 * code
        parameters[f"fr{code}"] = 38e6 * (1 - 0.004 * code)
    for bit in range(8):
        parameters[f"kf{bit}"] = 38e6 * (1 << bit) / 255
    return parameters


def test_table_mode_frequency_follows_every_term(table_folder):
    parameters = table_parameters()
    # coarse 5, fine 128, halves parked, tail 5, 10 C above the fit
    expected = (parameters["fc5"] + parameters["fr5"] / 38e6 * (38e6 * 128 / 255 + 0.1e6 + 4e6)
                + 10e6 - 0.6e6 * 10)
    levels = {"c0": 1, "c2": 1, "f7": 1, "pla": 1, "paa": 1, "t0": 1, "t2": 1, "temp": 35 / 1.2}
    parameters["f_ref"] = expected / 32
    time, tout, _, _, _ = run_table(table_folder, parameters, levels)
    late = time > 0.1e-6
    slope = np.polyfit(time[late], tout[late], 1)[0]
    # Against a reference at the expected divided frequency the time error moves under 1 ps a millisecond
    # (slopes in ps a second), where 1 kHz off at the oscillator would move it 0.2 ps a microsecond
    assert abs(slope) < 1e3
    parameters["f_ref"] = expected / 32 * (1 + 1e-4)
    time, tout, _, _, _ = run_table(table_folder, parameters, levels)
    slope = np.polyfit(time[late], tout[late], 1)[0]
    assert slope == pytest.approx(1e12 * 1e-4 / (1 + 1e-4), rel=0.01)


def test_table_mode_preset_and_decision(table_folder):
    parameters = table_parameters() | {"f_ref": 150e6, "t_ref0": 0.0, "restart": 1.5}
    # Held with a restart of 1.5 and a restart phase of 0.25 oscillator cycles, the divided phase stands 1.75
    # oscillator cycles short of its next edge, so against a reference edge at t = k / f_ref the divider is late by
    # t + 1.75 / 32 cycles, and the decision is late wherever that passes the flip point less half the hysteresis.
    time, tout, late, _, _ = run_table(table_folder, parameters, {}, preset=1.0, phase=0.25, stop=0.2e-6)
    ahead = (time > 50e-9)
    offset_ps = tout[ahead]
    expected = 1e12 * ((150e6 * time[ahead] + 1.75 / 32) - np.floor(150e6 * time[ahead] + 1.75 / 32 + 0.5)) / 150e6
    assert offset_ps == pytest.approx(expected, abs=0.01)
    decided = late[ahead] > 0.6
    assert np.array_equal(decided, expected > 2.5) or np.mean(decided == (expected > 2.5)) > 0.99


@pytest.mark.parametrize("restart, phase", [(4.3, 0.0), (4.3, 1.5), (6.1, 0.75)])
def test_table_mode_first_edge_after_the_release(table_folder, restart, phase):
    parameters = table_parameters() | {"f_ref": 150e6, "restart": restart, "t_edge": 5e-12}
    levels = {"c0": 1, "c2": 1, "f7": 1, "t2": 1, "temp": 25 / 1.2}
    frequency = parameters["fc5"] + parameters["fr5"] / 38e6 * 38e6 * 128 / 255
    release = 100e-9
    time, _, _, _, div = run_table(table_folder, parameters, levels, phase=phase, stop=0.13e-6, release=release,
                                 step=2e-12)
    rises = measure.crossings(time, div, 0.6, "rise")
    assert not np.any(div[(time > 90e-9) & (time < release)] > 0.6)
    assert (rises[rises > release][0] - release) * frequency == pytest.approx(restart + phase, abs=0.02)
