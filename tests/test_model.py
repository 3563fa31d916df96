import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import model_fit  # noqa: E402

MODEL = ROOT / "model" / "vco_div32.va"
DECK = ROOT / "bench" / "model_open_loop.sp"
RUNS = ("t50", "t200", "lo50")
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = ([-+0-9.eE]+)\s*$")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


# HELPERS

def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def deck_parameters(path):
    values = {}
    for line in path.read_text().splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*([-+0-9.a-zA-Z]+)", line[6:]):
                values[name] = spice_number(value)
    return values


def prepare_folder(folder):
    # Missing tools or kit files fail here, never skip
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not installed"
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    spiceinit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    assert spiceinit.is_file(), f"{spiceinit} is missing"
    (folder / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")

    compiled = subprocess.run(["openvaf", str(MODEL), "-o", str(folder / "vco_div32.osdi")],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    assert (folder / "vco_div32.osdi").is_file()


def run_ngspice(folder, deck):
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / (Path(deck).stem + ".log")).write_text(log)
    assert result.returncode == 0, log[-2000:]
    errors = [line for line in log.splitlines()
              if re.match(r"\s*(error|warning)", line, re.IGNORECASE)
              or re.search(r"failed!|aborted|timestep too small", line, re.IGNORECASE)]
    assert not errors, "\n".join(errors[:10])
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


# OPEN-LOOP DECK

@pytest.fixture(scope="module")
def open_loop(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model_open_loop")
    prepare_folder(folder)
    figures = run_ngspice(folder, DECK)
    parameters = deck_parameters(DECK)
    return figures, parameters


def formula_fdiv(parameters, pla=None):
    levels = {name[2:]: value for name, value in parameters.items() if name.startswith("x_")}
    if pla is not None:
        levels["pla"] = pla
    return model_fit.frequency(parameters, levels) / 32


def figure(figures, name):
    assert name in figures, f"the deck printed no {name}"
    return figures[name]


@pytest.mark.parametrize("run", RUNS)
def test_every_measurement_ran(open_loop, run):
    figures, parameters = open_loop
    assert figure(figures, f"crossings_missed_{run}") == 0
    assert figure(figures, f"cycles_{run}") >= 300


@pytest.mark.parametrize("run", RUNS)
def test_mean_frequency_matches_formula(open_loop, run):
    figures, parameters = open_loop
    expected = formula_fdiv(parameters)
    error_ppm = 1e6 * (figure(figures, f"fdiv_hz_{run}") / expected - 1)
    assert abs(error_ppm) < 10


@pytest.mark.parametrize("run", RUNS)
def test_period_spread(open_loop, run):
    figures, parameters = open_loop
    assert 0 <= figure(figures, f"period_spread_ps_{run}") < 0.02


@pytest.mark.parametrize("run", RUNS)
def test_step_shifts_phase_by_frequency_integral(open_loop, run):
    figures, parameters = open_loop
    assert figure(figures, f"step_error_ps_{run}") < 0.01

    # The shift itself, from the table here, so a wrong step size or sign in the deck shows
    before = formula_fdiv(parameters)
    after = formula_fdiv(parameters, pla=1.0)
    middle = parameters["t_step"] + parameters["t_ramp"] / 2
    settled = parameters["t_step"] + parameters["t_ramp"]
    phase0 = parameters["ph0_step"]
    last = math.floor(phase0 + before * settled) + int(parameters["step_cycles"])
    stepped = (last - phase0 + (after - before) * middle) / after
    expected_ps = 1e12 * ((last - phase0) / before - stepped)
    assert expected_ps > 1
    assert abs(figure(figures, f"step_shift_ps_{run}") - expected_ps) < 0.01


def test_div_output_edges_at_lo_step(open_loop):
    figures, parameters = open_loop
    assert figure(figures, "div_crossings_missed_lo50") == 0
    assert abs(figure(figures, "div_fdiv_error_ppm_lo50")) < 10
    assert figure(figures, "div_period_spread_ps_lo50") < 0.02
    assert abs(figure(figures, "div_rise_ps_lo50") - 1e12 * parameters["t_edge"]) < 0.5
    assert abs(figure(figures, "div_low_v_lo50")) < 0.005
    assert abs(figure(figures, "div_high_v_lo50") - parameters["vdd"]) < 0.005


# FIT TABLE

KNOWN = {
    "f_base": 4.70e9,
    "kf0": 0.149e6, "kf1": 0.302e6, "kf2": 0.597e6, "kf3": 1.21e6,
    "kf4": 2.38e6, "kf5": 4.83e6, "kf6": 9.55e6, "kf7": 19.3e6,
    "k_pla": 0.12e6, "k_plb": 0.13e6, "k_paa": 3.8e6, "k_pab": 4.3e6,
    "tc": -0.9e6, "t_fit": 125.0,
}
PARKED = {"pla": 1, "plb": 0, "paa": 1, "pab": 0}


def made_up_table(fine="bits"):
    def oscillator(code):
        levels = dict(PARKED)
        levels.update({f"f{bit}": (code >> bit) & 1 for bit in range(8)})
        return model_fit.frequency(KNOWN, levels)

    table = {
        "f_fine0": oscillator(0),
        "prop_state": dict(PARKED),
        "prop_steps": {half: KNOWN[f"k_{half}"] for half in model_fit.HALVES},
        "tc": KNOWN["tc"],
    }
    if fine == "bits":
        table["fine_bits"] = [oscillator(1 << bit) - oscillator(0) for bit in range(8)]
    else:
        codes = [1 << bit for bit in range(8)] + [0, 3, 85, 170, 255, 129]
        table["fine_codes"] = {code: oscillator(code) for code in codes}
    return table


@pytest.mark.parametrize("fine", ["bits", "codes"])
def test_fit_recovers_known_table(fine):
    fitted = model_fit.fit_parameters(made_up_table(fine), t_fit=125.0)
    assert set(fitted) == set(KNOWN)
    for name, value in KNOWN.items():
        assert fitted[name] == pytest.approx(value, abs=1e-3), name


def test_fit_base_by_hand():
    # 4.70 GHz + 0.12 MHz (pla) + 3.8 MHz (paa) measured with the parked halves on
    table = made_up_table()
    assert table["f_fine0"] == pytest.approx(4.70392e9, abs=1e-3)
    assert model_fit.fit_parameters(table)["f_base"] == pytest.approx(4.70e9, abs=1e-3)


@pytest.mark.parametrize("key", ["f_fine0", "prop_state", "prop_steps", "fine_bits"])
def test_fit_missing_entry_raises(key):
    table = made_up_table()
    del table[key]
    with pytest.raises(model_fit.FitError):
        model_fit.fit_parameters(table)


@pytest.mark.parametrize("half", model_fit.HALVES)
def test_fit_missing_half_raises(half):
    for part in ("prop_state", "prop_steps"):
        table = made_up_table()
        del table[part][half]
        with pytest.raises(model_fit.FitError):
            model_fit.fit_parameters(table)


def test_fit_rejects_bad_tables():
    table = made_up_table()
    table["fine_bits"] = table["fine_bits"][:7]
    with pytest.raises(model_fit.FitError):
        model_fit.fit_parameters(table)

    table = made_up_table()
    table["fine_bits"][3] = -table["fine_bits"][3]
    with pytest.raises(model_fit.FitError):
        model_fit.fit_parameters(table)

    table = made_up_table()
    table["prop_steps"]["paa"] = -table["prop_steps"]["paa"]
    with pytest.raises(model_fit.FitError):
        model_fit.fit_parameters(table)

    table = made_up_table("codes")
    table["fine_codes"] = {code: f for code, f in table["fine_codes"].items() if code in (0, 1, 2, 3)}
    with pytest.raises(model_fit.FitError):
        model_fit.fit_parameters(table)

    table = made_up_table("codes")
    table["fine_bits"] = made_up_table()["fine_bits"]
    with pytest.raises(model_fit.FitError):
        model_fit.fit_parameters(table)

    table = made_up_table()
    table["prop_state"]["plb"] = 0.5
    with pytest.raises(model_fit.FitError):
        model_fit.fit_parameters(table)


# DECK LINES

NODES = {port: f"x_{port}" for port in model_fit.PORTS}


def test_model_lines_round_trip():
    lines = model_fit.model_lines("Nosc", NODES, KNOWN, model="vco_fast", ph0=0.125, t_edge=35e-12)
    words = lines[0].split()
    assert words[0] == "Nosc"
    assert words[1:16] == [NODES[port] for port in model_fit.PORTS]
    assert words[16:] == ["vco_fast", "ph0=0.125"]
    assert lines[1] == ".model vco_fast vco_div32"
    values = {}
    for line in lines[2:]:
        assert line.startswith("+ ")
        for word in line[2:].split():
            name, value = word.split("=")
            values[name] = float(value)
    assert values.pop("t_edge") == 35e-12
    assert values == KNOWN


def test_model_lines_reject_bad_input():
    with pytest.raises(model_fit.FitError):
        model_fit.model_lines("Xosc", NODES, KNOWN)
    nodes = dict(NODES)
    del nodes["pab"]
    with pytest.raises(model_fit.FitError):
        model_fit.model_lines("Nosc", nodes, KNOWN)
    with pytest.raises(model_fit.FitError):
        model_fit.model_lines("Nosc", dict(NODES, extra="x"), KNOWN)
    parameters = dict(KNOWN)
    del parameters["kf7"]
    with pytest.raises(model_fit.FitError):
        model_fit.model_lines("Nosc", NODES, parameters)


def test_model_lines_run_in_ngspice(tmp_path):
    # Fitted table into a deck at fixed codes, 100 divided cycles at the 150 MHz T/50 step.
    # The deck runs at 85 degC with uic, so drift and the start without an operating point are covered.
    prepare_folder(tmp_path)
    fitted = model_fit.fit_parameters(made_up_table(), t_fit=27.0)
    code = 0b01101001
    levels = {f"f{bit}": (code >> bit) & 1 for bit in range(8)}
    levels.update({"pla": 0, "plb": 1, "paa": 1, "pab": 0})
    nodes = {port: port for port in model_fit.PORTS}
    nodes["vss"] = "0"
    sources = [f"V{name} {name} 0 {1.2 * level:g}" for name, level in levels.items()]
    fdiv = model_fit.frequency(fitted, levels, temperature=85.0) / 32
    assert fdiv < model_fit.frequency(fitted, levels) / 32 - 1e6
    stop = 100 / fdiv
    deck = "\n".join(
        ["Fitted model lines at fixed codes", "Vvdd vdd 0 1.2"] + sources
        + model_fit.model_lines("Nosc", nodes, fitted)
        + [".temp 85", ".option method=trap", ".control", "pre_osdi vco_div32.osdi",
           "set numdgt=12", f"tran 1n {stop:.12g} 0 {1 / fdiv / 50:.6g} uic",
           "let cycles_end = v(nosc#ph)[length(time) - 1]",
           "print cycles_end", ".endc", ".end", ""])
    (tmp_path / "fitted.sp").write_text(deck)
    figures = run_ngspice(tmp_path, tmp_path / "fitted.sp")
    assert figure(figures, "cycles_end") == pytest.approx(100, abs=100e-5)
