import math

import numpy as np

FINE_BITS = 8
HALVES = ("pla", "plb", "paa", "pab")
PORTS = tuple(f"f{bit}" for bit in range(FINE_BITS)) + HALVES + ("div", "vdd", "vss")
PARAMETERS = (("f_base",) + tuple(f"kf{bit}" for bit in range(FINE_BITS))
              + tuple(f"k_{half}" for half in HALVES) + ("tc", "t_fit"))


class FitError(ValueError):
    pass


def _number(table, key, where="measured"):
    if key not in table:
        raise FitError(f"{where} has no entry {key!r}")
    value = float(table[key])
    if not math.isfinite(value):
        raise FitError(f"{where}[{key!r}] is not finite")
    return value


def _fine_steps(measured):
    has_bits = "fine_bits" in measured
    has_codes = "fine_codes" in measured
    if has_bits == has_codes:
        raise FitError("measured needs exactly one of 'fine_bits' and 'fine_codes'")

    if has_bits:
        bits = measured["fine_bits"]
        if len(bits) != FINE_BITS:
            raise FitError(f"fine_bits has {len(bits)} steps, expected {FINE_BITS}")
        steps = np.array([float(bits[bit]) for bit in range(FINE_BITS)])
    else:
        # Least squares over the measured codes, one weight a bit
        codes = measured["fine_codes"]
        f_fine0 = _number(measured, "f_fine0")
        rows = np.array([[(int(code) >> bit) & 1 for bit in range(FINE_BITS)] for code in codes],
                        dtype=float)
        rise = np.array([float(codes[code]) - f_fine0 for code in codes])
        if rows.size == 0 or np.linalg.matrix_rank(rows) < FINE_BITS:
            raise FitError("fine_codes do not set every fine bit independently")
        steps, *_ = np.linalg.lstsq(rows, rise, rcond=None)

    if not np.all(np.isfinite(steps)):
        raise FitError("fine steps are not finite")
    if np.any(steps <= 0):
        # A set fine bit must raise the frequency
        raise FitError(f"fine steps must be positive, got {steps.tolist()}")
    return steps


def fit_parameters(measured, t_fit=27.0):
    """Return the vco_div32 parameters (Hz, Hz/K, degC) as a dict.

    measured holds the oscillator (not divided) frequencies in Hz:
      f_fine0     frequency at fine code 0 with the halves as in prop_state
      prop_state  {"pla": 0 or 1, "plb": ..., "paa": ..., "pab": ...} during f_fine0 and fine_codes
      fine_bits   eight steps, frequency rise for bit i set alone from code 0, or
      fine_codes  {code: frequency} at several codes, fitted per bit
      prop_steps  {"pla": Hz, ...}, frequency rise when that half goes from 0 to 1
      tc          optional drift, Hz per kelvin
    """
    f_fine0 = _number(measured, "f_fine0")
    if "prop_state" not in measured:
        raise FitError("measured has no entry 'prop_state'")
    if "prop_steps" not in measured:
        raise FitError("measured has no entry 'prop_steps'")
    state = measured["prop_state"]
    steps = measured["prop_steps"]

    parameters = {}
    f_base = f_fine0
    for half in HALVES:
        level = _number(state, half, "prop_state")
        if level not in (0.0, 1.0):
            raise FitError(f"prop_state[{half!r}] must be 0 or 1, got {level}")
        step = _number(steps, half, "prop_steps")
        if step <= 0:
            raise FitError(f"prop_steps[{half!r}] must be positive, got {step}")
        parameters[f"k_{half}"] = step
        f_base -= level * step

    parameters["f_base"] = f_base
    for bit, step in enumerate(_fine_steps(measured)):
        parameters[f"kf{bit}"] = float(step)
    parameters["tc"] = float(measured.get("tc", 0.0))
    parameters["t_fit"] = float(t_fit)
    return {name: parameters[name] for name in PARAMETERS}


def frequency(parameters, levels, temperature=None):
    """Oscillator frequency in Hz for input levels (0 to 1, by port name)."""
    total = parameters["f_base"]
    for bit in range(FINE_BITS):
        total += parameters[f"kf{bit}"] * min(max(float(levels.get(f"f{bit}", 0.0)), 0.0), 1.0)
    for half in HALVES:
        total += parameters[f"k_{half}"] * min(max(float(levels.get(half, 0.0)), 0.0), 1.0)
    if temperature is not None:
        total += parameters["tc"] * (temperature - parameters["t_fit"])
    return total


def model_lines(instance, nodes, parameters, model="vco_div32_fit", ph0=0.0, t_edge=40e-12):
    """Instance line and .model card for a deck.

    nodes maps every port of vco_div32 to the caller's node name. The instance
    name must start with N, which ngspice reserves for OSDI devices.
    """
    if not instance or instance[0] not in "Nn":
        raise FitError(f"instance name {instance!r} must start with N")
    missing = [port for port in PORTS if port not in nodes]
    extra = [port for port in nodes if port not in PORTS]
    if missing or extra:
        raise FitError(f"nodes missing {missing}, unknown {extra}")
    absent = [name for name in PARAMETERS if name not in parameters]
    if absent:
        raise FitError(f"parameters missing {absent}")

    instance_line = " ".join([instance] + [str(nodes[port]) for port in PORTS]
                             + [model, f"ph0={ph0:.12g}"])
    values = [f"{name}={float(parameters[name]):.12g}" for name in PARAMETERS]
    values.append(f"t_edge={t_edge:.12g}")
    card = [f".model {model} vco_div32"]
    for start in range(0, len(values), 5):
        card.append("+ " + " ".join(values[start:start + 5]))
    return [instance_line] + card
