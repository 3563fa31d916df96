import json
import math
import re

import numpy as np

import measure
from decks import CODES, DIVIDE, EDGE, F_LO, F_REF, PARKED, TMAX, BenchFailure, deck_head, ngspice, parallel, preset_codes, \
    step, tail_lines
from tank import KICK, control_sources, tank_instances

# IMPULSE SENSITIVITY
ISF_LEAD = 20e-9                  # at slow the frequency still rises 0.4 MHz from 20 to 25 ns, which the drift takes
ISF_KICKS = 6
ISF_SPACING = 21 + 5 / 6          # cycles between kicks, about two recovery time constants at slow; the fraction
                                  # places the six kicks at six even phases
ISF_CURRENT = 2.5e-3              # 8 ps flat plus 2 ps edges gives 20 fC, about 2% of the tank charge
ISF_CHARGE = ISF_CURRENT * 8e-12
ISF_SKIP = 1.0                    # cycles after a kick left out of the fit
ISF_HARMONICS = 2                 # five coefficients from six kicks
DRIFT_ORDER = 4
LATE_SHARE = 0.3                  # of each interval, for the check that a read phase has settled
# A kick leaves a phase transient through the amplitude's recovery (about 2 ns at slow). Each kick gets its own
# decaying term with one time constant for all, chosen from this grid by the fit's residual.
DECAYS = np.linspace(0.4e-9, 4e-9, 37)

# CONTROL LINES AND CODE STEPS
# After the last kick has settled, each change is held for one segment between two segments of the operating
# state, and the frequency is read at the end of every segment, so a linear drift cancels. A fit of the phase to
# pulses on the lines was tried first and its gains moved by a factor of two between runs, because vpin's slow
# relaxation traded with the drift polynomial.
LINES = {                         # name: node, step current (A), 5 to 10 mV on each line at slow
    "tail_gate": ("xcore.line", 20e-6),
    "fine_vbias": ("xfine.vbias", 7.5e-6),
    "prop_vbias": ("xprop.vbias", 7.5e-6),
    "vpin": ("vpin", 20e-6),
}
CODE_LINES = {"fine_bit2": "xfine.ctrl2", "prop_half": "xprop.ctrla"}   # bit 2 and the low half pla
FINE_STEP_BIT = 2                 # four minimum cells, so its step is four LSBs
SETTLE = 1e-9                     # the tail line settles in 0.2 ns, a vbias step in about 1 ns
# A code change moves the frequency through its varactors' gate resistors with about 1 to 2.6 ns at slow, and
# overshoots by about half its step when it is restored, so it and the segment after it wait longer.
SETTLE_SLOW = {"fine_bit2": 4e-9, "prop_half": 4e-9, "vpin": 3e-9}
WINDOW = 1e-9

# DEVICE NOISE
PHASES = 12                       # bias points over one running cycle
LINE_PHASES = (0, 3, 6, 9)        # the lines' noise is read at these bias points and averaged
HOLD_HENRY = 1e6                  # holds a node's DC and leaves it free above 1 Hz
LOW_BAND = (1e3, 100e6, 3)        # low-frequency sweep: start, stop, points a decade
FLICKER_FIT = (1e3, 100e3)        # offsets where the tank current's excess over its carrier level is read as 1/f

# DETECTOR
DETECTOR_APERTURE = 15e-12        # integration window of the sense amplifier (bbpd aperture trim)
DETECTOR_BAND = (1e6, 1e12, 4)    # the aperture's sinc reaches its first zero at 67 GHz
DETECTOR_STOP = 2e-9
DECISION_SHARE = 0.75             # of vdd on the sense amplifier's input drains, for its decision point

# REFERENCE, typed in from the specification
REFERENCE_PROFILE = ((1e3, -105.0), (10e3, -125.0), (177.8e3, -150.0), (1e9, -150.0))
REFERENCE_SEED = 11

# LOOP
SIGMA_DELTA_RATE = F_REF / 2
BAND = (10e3, 40e6)
INTEGRAL_SHARE = 1 / 256          # the low-gear integral moves the fine code by this share of an LSB a decision
INTEGRAL_LATENCY = 6              # reference cycles from a decision to its integral step
LOOP_CYCLES = 1 << 16
# The detector testbench's gap between the flip points after a down and after an up decision, at tt. A source
# dict's detector_hysteresis_s, measured at its corner, takes its place.
DETECTOR_HYSTERESIS = 0.9e-12
LOOP_SEED = 23


# NETLIST NODES

def subcircuits(text):
    """Ports and instances ((name, nodes, cell) triples) of every subcircuit in a netlist."""
    found, name = {}, None
    for raw in text.splitlines():
        words = raw.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1]
            found[name] = ([word for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            name = None
        elif name and keyword.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            found[name][1].append((keyword, nodes[:-1], nodes[-1]))
    return found


def internal_nodes(cells, cell, prefix):
    ports, instances = cells[cell]
    nodes = []
    for name, connected, called in instances:
        nodes += [f"{prefix}.{node}" for node in connected if node not in ports and node != "0"]
        if called in cells:
            nodes += internal_nodes(cells, called, f"{prefix}.{name}")
    return nodes


def held_nodes(netlist_text, instances, driven):
    """Every node of the tank deck that a source does not drive: the free top-level nodes and every internal node
    of the project's own cells, in hierarchical names. Kit cells and the coil keep their nodes free."""
    cells = subcircuits(netlist_text)
    nodes = []
    for line in instances:
        words = [word for word in line.split() if "=" not in word]
        if not words[0].lower().startswith("x") or words[-1] not in cells:
            continue
        nodes += [node for node in words[1:-1] if node not in driven]
        nodes += internal_nodes(cells, words[-1], words[0].lower())
    if not nodes:
        raise BenchFailure("the tank deck's netlist gave no nodes to hold")
    return list(dict.fromkeys(nodes))


# TANK WITH CHARGE KICKS AND LINE STEPS

def kick_source(times):
    points = ["0 0"]
    for time in times:
        points += [f"{time - 5e-12:.6e} 0", f"{time - 3e-12:.6e} {ISF_CURRENT:.4g}", f"{time + 3e-12:.6e} {ISF_CURRENT:.4g}",
                   f"{time + 5e-12:.6e} 0"]
    return f"iisf tankn tankp pwl({' '.join(points)})"


def kick_times(period):
    return [ISF_LEAD + index * ISF_SPACING * period for index in range(ISF_KICKS)]


def segments(period):
    """(change, start, window open, end) of every segment from one kick spacing after the last kick: the operating
    state (change None) and each change of CODE_LINES and LINES in turn, with the operating state between them."""
    start = kick_times(period)[-1] + ISF_SPACING * period
    changes = [None]
    for name in list(CODE_LINES) + list(LINES):
        changes += [name, None]
    found = []
    for index, name in enumerate(changes):
        before = changes[index - 1] if index else None
        settle = max(SETTLE_SLOW.get(name, SETTLE), SETTLE_SLOW.get(before, SETTLE))
        found.append((name, start, start + settle, start + settle + WINDOW))
        start += settle + WINDOW
    return found


def bias_moments(period):
    """PHASES moments over one cycle that ends two cycles before the first kick."""
    start = ISF_LEAD - 3 * period
    return start + np.arange(PHASES) / PHASES * period


def isf_deck(corner, coarse, fine, tail, period, held):
    kicks, plan, moments = kick_times(period), segments(period), bias_moments(period)
    stop = plan[-1][3]
    operating = step(coarse, fine)
    toggled = {"fine_bit2": step(coarse, fine ^ (1 << FINE_STEP_BIT)),
               "prop_half": step(coarse, fine, PARKED | {"pla": 1 - PARKED["pla"]})}
    schedule = [(0.0, operating)]
    for name, start, _, end in plan:
        if name in CODE_LINES:
            schedule += [(start, toggled[name]), (end, operating)]
    lines = deck_head(corner, "* tank with charge kicks and control-line steps") + tank_instances()
    lines += control_sources(corner, schedule, tail)
    lines += [f"ikick tankp tankn pulse(0 {KICK:.4g} 0.1n 20p 20p 100p 1)", kick_source(kicks)]
    for index, (name, (node, current)) in enumerate(LINES.items()):
        _, start, _, end = next(segment for segment in plan if segment[0] == name)
        lines.append(f"istep{index} 0 {node} pwl(0 0 {start:.6e} 0 {start + EDGE:.6e} {current:.4g} {end:.6e} "
                     f"{current:.4g} {end + EDGE:.6e} 0)")
    watched = [node for node, _ in LINES.values()] + list(CODE_LINES.values())
    lines += [
        ".control",
        "set wr_singlescale",
        "save tankp tankn " + " ".join(dict.fromkeys(watched + held)),
        f"tran {TMAX:.6e} {stop:.6e} 0 {TMAX:.6e}",
        "wrdata tank.txt v(tankp) v(tankn) " + " ".join(f"v({node})" for node in watched),
    ]
    # The held nodes are read at the bias moments only, which keeps the written file to the tank and the lines.
    for index, moment in enumerate(moments):
        lines += [f"meas tran hold_{index}_{number} find v({node}) at={moment:.6e}" for number, node in enumerate(held)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", kicks, plan, moments


def read_held(log, count, phases):
    """Values of the held nodes at each bias moment, from the deck's meas lines; any missing one fails."""
    found = {}
    for phase, number, value in re.findall(r"^hold_(\d+)_(\d+)\s*=\s*(\S+)", log, re.M):
        found[int(phase), int(number)] = float(value)
    missing = [(phase, number) for phase in range(phases) for number in range(count) if (phase, number) not in found]
    if missing:
        raise BenchFailure(f"{len(missing)} held-node measures did not run, the first at bias point {missing[0][0]}")
    return np.array([[found[phase, number] for number in range(count)] for phase in range(phases)])


# PHASE FIT

def zero_crossings(time, difference):
    """Every zero crossing of the differential tank voltage, whether it falls, its count, and the rises alone."""
    rises = measure.crossings(time, difference, 0.0, "rise")
    falls = measure.crossings(time, difference, 0.0, "fall")
    crossings = np.sort(np.r_[rises, falls])
    return crossings, np.isin(crossings, falls).astype(float), np.arange(crossings.size, dtype=float), rises


def solve(columns, crossings):
    """Least squares of the crossing times on the columns. The line integrals are near 1e-10 V s, so every column
    is scaled to a peak of one before the solve."""
    matrix = np.array(columns).T
    scale = np.max(np.abs(matrix), axis=0)
    scale[scale == 0] = 1.0
    solution, *_ = np.linalg.lstsq(matrix / scale, crossings, rcond=None)
    solution = solution / scale
    residual = crossings - matrix @ solution
    return solution, residual


def drift_columns(count, order):
    scaled = (count - count[0]) / (count[-1] - count[0])
    return [scaled ** power for power in range(order + 1)]


def phase_fit(time, difference, kicks, decays=DECAYS, skip=ISF_SKIP, end=None):
    """Settled phase step of every kick (rad, positive advanced). The zero crossings of the differential tank
    voltage from shortly before the first kick to end are fitted with a polynomial drift, one step and one
    decaying term a kick (one time constant for all, from the grid by the smallest residual). skip is the cycles
    after each kick left out."""
    crossings, falling, count, rises = zero_crossings(time, difference)
    early = rises[rises < kicks[0]]
    if early.size < 12:
        raise BenchFailure(f"{early.size} oscillator cycles before the first kick")
    period = float(np.median(np.diff(early[-10:])))
    keep = (crossings >= kicks[0] - 8 * period) & (crossings < (math.inf if end is None else end))
    for kick in kicks:
        keep &= ~((crossings > kick - 6e-12) & (crossings < kick + skip * period))
    crossings, falling, count = crossings[keep], falling[keep], count[keep]
    for index, kick in enumerate(kicks):
        following = kicks[index + 1] if index + 1 < len(kicks) else math.inf
        inside = int(np.sum((crossings > kick) & (crossings < following)))
        if inside < 6:
            raise BenchFailure(f"kick {index} has {inside} zero crossings in the fit before the next kick")
    fixed = drift_columns(count, DRIFT_ORDER) + [falling] + [(crossings > kick).astype(float) for kick in kicks]

    best = None
    for decay in decays:
        transients = [np.where(crossings > kick, np.exp(-np.clip(crossings - kick, 0, None) / decay), 0.0)
                      for kick in kicks]
        solution, residual = solve(fixed + transients, crossings)
        error = float(np.sqrt(np.mean(residual ** 2)))
        if best is None or error < best[0]:
            best = (error, decay, solution, residual)
    error, decay, solution, residual = best
    base = DRIFT_ORDER + 2
    phases = []
    for kick in kicks:
        before = rises[rises < kick - 6e-12]
        phases.append(2 * math.pi * ((kick - before[-1]) / period % 1.0))
    return {
        "phases": np.array(phases),
        "steps": -2 * math.pi * solution[base:base + len(kicks)] / period,
        "transients": -2 * math.pi * solution[base + len(kicks):] / period,
        "decay_s": decay,
        "period": period,
        "residual_s": error,
        "crossings": crossings,
        "residuals": residual,
    }


def window_frequency(time, difference, begin, end):
    """Frequency from a straight line through every zero crossing in the window, with the falling crossings'
    offset fitted."""
    crossings, falling, count, _ = zero_crossings(time, difference)
    inside = (crossings >= begin) & (crossings < end)
    if inside.sum() < 6:
        raise BenchFailure(f"{inside.sum()} zero crossings in the window at {begin * 1e9:.3f} ns")
    solution, _ = solve([np.ones(inside.sum()), count[inside] - count[inside][0], falling[inside]], crossings[inside])
    return 0.5 / solution[1]


def window_mean(time, values, begin, end):
    inside = (time >= begin) & (time < end)
    if inside.sum() < 10:
        raise BenchFailure(f"{inside.sum()} samples in the window at {begin * 1e9:.3f} ns")
    return float(np.mean(values[inside]))


def segment_steps(time, difference, plan, lines):
    """Frequency step (Hz) of every change against the mean of the operating segments on either side, and each
    watched line's step (V) the same way. lines maps a name to its values on time."""
    frequency = [window_frequency(time, difference, opened, end) for _, _, opened, end in plan]
    steps, swings = {}, {}
    for index, (name, _, opened, end) in enumerate(plan):
        if name is None:
            continue
        if index == 0 or index + 1 >= len(plan) or plan[index - 1][0] or plan[index + 1][0]:
            raise BenchFailure(f"the change {name} has no operating segment on each side")
        steps[name] = frequency[index] - 0.5 * (frequency[index - 1] + frequency[index + 1])
        level = lines[name]
        around = [window_mean(time, level, *plan[side][2:]) for side in (index - 1, index + 1)]
        swings[name] = window_mean(time, level, opened, end) - 0.5 * sum(around)
    return steps, swings


def late_read(time, difference, kicks, fit, end=None):
    """Largest difference (rad) between each kick's step and the step read again from the last LATE_SHARE of every
    interval between kicks alone, where the waveform's phase has settled."""
    late = phase_fit(time, difference, kicks, decays=[fit["decay_s"]], skip=(1 - LATE_SHARE) * ISF_SPACING, end=end)
    return float(np.max(np.abs(late["steps"] - fit["steps"])))


def settled_share(fit, spacing):
    """Largest decaying term left when the next kick comes, as a share of the steps' rms."""
    left = np.abs(fit["transients"]) * math.exp(-spacing / fit["decay_s"])
    return float(np.max(left) / np.sqrt(np.mean(fit["steps"] ** 2)))


def fourier_fit(phases, values, harmonics=ISF_HARMONICS):
    columns = [np.ones_like(phases)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phases), np.sin(order * phases)]
    coefficients, *_ = np.linalg.lstsq(np.array(columns).T, values, rcond=None)
    return coefficients


def fourier_value(coefficients, phases):
    phases = np.asarray(phases, dtype=float)
    total = np.full_like(phases, coefficients[0])
    for order in range(1, (len(coefficients) - 1) // 2 + 1):
        total += coefficients[2 * order - 1] * np.cos(order * phases)
        total += coefficients[2 * order] * np.sin(order * phases)
    return total


def moment_phases(time, difference, moments):
    rises = measure.crossings(time, difference, 0.0, "rise")
    phases = []
    for moment in moments:
        before, after = rises[rises <= moment], rises[rises > moment]
        if not before.size or not after.size:
            raise BenchFailure(f"no whole cycle around the bias moment {moment * 1e9:.3f} ns")
        phases.append(2 * math.pi * (moment - before[-1]) / (after[0] - before[-1]))
    return np.array(phases)


# DEVICE NOISE AT THE RUNNING CYCLE'S BIAS POINTS

def low_frequencies():
    start, stop, points = LOW_BAND
    return np.logspace(math.log10(start), math.log10(stop), int(round(points * math.log10(stop / start))) + 1)


def noise_deck(corner, codes, tail, positive, negative, held, values, frequency):
    """.noise of the tank at each bias point: the differential short-circuit current at the carrier and at low
    frequency, and at some points each control line's voltage. The tank nodes are held by test sources at the
    cycle's voltages and every other node of the project's cells by a source behind HOLD_HENRY at the value it
    had at that moment, so the devices see the running cycle's bias. The deck runs without KLU, which breaks
    .noise."""
    start, stop, points = LOW_BAND
    lines = deck_head(corner, "* tank noise at the running cycle's bias points", klu=False) + [".option noopiter"]
    lines += tank_instances()
    lines += [f"v{name} {name} 0 {corner.vdd * level:.4f}" for name, level in
              (step(*codes) | tail_lines(tail) | {"amp_en": 0}).items()]
    lines += [f"vhold{number} hold{number} 0 dc {values[0][number]:.6f}" for number in range(len(held))]
    lines += [f"lhold{number} hold{number} {node} {HOLD_HENRY:g}" for number, node in enumerate(held)]
    lines += [
        f"vhp tankp 0 dc {positive[0]:.5f}",
        f"vhn tankn 0 dc {negative[0]:.5f}",
        "bprobe probe 0 v=0.5*(i(vhp)-i(vhn))",
        "vnin nin 0 dc 0 ac 1",
        "rnin nin 0 1k",
        ".control",
    ]
    for index, (high, low) in enumerate(zip(positive, negative)):
        lines += [f"alter vhold{number} dc = {values[index][number]:.6f}" for number in range(len(held))]
        lines += [
            f"alter vhp dc = {high:.5f}",
            f"alter vhn dc = {low:.5f}",
            f"noise v(probe) vnin lin 2 {frequency:.6e} {frequency * 1.001:.6e}",
            "setplot previous",
            f"wrdata carrier{index}.txt onoise_spectrum",
            "destroy all",
            f"noise v(probe) vnin dec {points} {start:.6e} {stop:.6e}",
            "setplot previous",
            f"wrdata low{index}.txt onoise_spectrum",
            "destroy all",
        ]
        if index in LINE_PHASES:
            for name, (node, _) in LINES.items():
                lines += [f"noise v({node}) vnin dec {points} {start:.6e} {stop:.6e}", "setplot previous",
                          f"wrdata {name}{index}.txt onoise_spectrum", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_spectrum(path, frequencies=None):
    frequency, density = measure.read_wrdata(path, 1)
    if frequencies is not None and (frequency.size != frequencies.size or
                                    not np.allclose(frequency, frequencies, rtol=1e-3)):
        raise BenchFailure(f"{path.name}: {frequency.size} points, not the {frequencies.size} of the sweep")
    return frequency, density ** 2


def tank_noise(corner, folder, codes, tail, positive, negative, held, values, frequency):
    """Per bias point: the differential noise current into the tank at the carrier (A^2/Hz) and on the
    low-frequency grid, and each line's voltage noise (V^2/Hz) averaged over LINE_PHASES."""
    for old in folder.glob("*.txt"):
        old.unlink()
    ngspice(corner, folder, noise_deck(corner, codes, tail, positive, negative, held, values, frequency))
    grid = low_frequencies()
    carrier = np.array([read_spectrum(folder / f"carrier{index}.txt")[1][0] for index in range(len(positive))])
    low = np.array([read_spectrum(folder / f"low{index}.txt", grid)[1] for index in range(len(positive))])
    lines = {name: np.mean([read_spectrum(folder / f"{name}{index}.txt", grid)[1] for index in LINE_PHASES], axis=0)
             for name in LINES}
    return carrier, low, lines


def flicker_fm(grid, low, carrier, weights):
    """Frequency noise (Hz^2/Hz) on the grid from the tank current's excess over its carrier level, taken through
    the DC term of the effective sensitivity: the cycle mean of the sensitivity times the excess's root at each
    bias point. That assumes the excess at every point comes from one source and adds in phase."""
    excess = np.clip(low - carrier[:, None], 0.0, None)
    effective = np.mean(weights[:, None] * np.sqrt(excess), axis=0)
    return effective ** 2 / (2 * math.pi) ** 2


def one_over_f(grid, density, band=FLICKER_FIT):
    """Coefficient K of K/f fitted to a density over the band (the mean of density times offset there)."""
    inside = (grid >= band[0] * (1 - 1e-9)) & (grid <= band[1] * (1 + 1e-9))
    if inside.sum() < 2:
        raise ValueError(f"the grid has {inside.sum()} points in the flicker band")
    return float(np.mean(density[inside] * grid[inside]))


# DETECTOR

def detector_bench(corner):
    """The detector between its sources: the reference and the divider edge both rise at 1 ns through the loop's
    100 ohm sources, and a source behind rforce can force the sample node."""
    return [
        "vvdd vdd 0 {vdd}",
        f"vref refsrc 0 pwl(0 0 1n 0 {1e-9 + EDGE:.6e} {{vdd}})",
        "rref refsrc ref 100",
        f"vdiv divsrc 0 pwl(0 0 1n 0 {1e-9 + EDGE:.6e} {{vdd}})",
        "rdiv divsrc div 100",
        "vsl sel_low 0 {vdd}",
        "vsa sel_acq 0 0",
        "vforce force 0 dc 0 ac 1",
        "rforce force xpd.sample 1e12",
        "xpd ref div sel_low sel_acq up pla plb paa pab vdd 0 bbpd",
    ]


def decision_deck(corner, held):
    """First the sample node's slope where a free divider edge meets the threshold; then the same clock edge with
    the sample node forced to the threshold, and every node of the detector read when the sense amplifier's
    input drains have fallen to DECISION_SHARE of vdd, midway through its integration."""
    lines = deck_head(corner, "* detector edge and decision point", klu=False) + detector_bench(corner)
    lines += [
        ".control",
        "op",
        "set samplelevel = \"$&v(xpd.threshold)\"",
        "echo threshold_level $samplelevel",
        "destroy all",
        f"tran 0.5p {DETECTOR_STOP:.6e}",
        "let edge = deriv(v(xpd.sample))",
        "meas tran edge_slope find edge when v(xpd.sample) = $samplelevel rise=1",
        "destroy all",
        "alter rforce = 1e-3",
        "alter vforce dc = $samplelevel",
        f"tran 0.5p {DETECTOR_STOP:.6e}",
        f"meas tran decision when v(xpd.nodea) = {DECISION_SHARE * corner.vdd:.4f} fall=1",
    ]
    lines += [f"meas tran node_{number} find v({node}) when v(xpd.nodea) = {DECISION_SHARE * corner.vdd:.4f} fall=1"
              for number, node in enumerate(held)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def detector_noise_deck(corner, held, values, level):
    start, stop, points = DETECTOR_BAND
    lines = deck_head(corner, "* detector noise at its decision point", klu=False) + detector_bench(corner)
    lines += [f"vhold{number} hold{number} 0 dc {value:.6f}" for number, value in enumerate(values)]
    lines += [f"lhold{number} hold{number} {node} {HOLD_HENRY:g}" for number, node in enumerate(held)]
    lines += [
        ".control",
        "alter rforce = 1e-3",
        f"alter vforce dc = {level:.6f}",
        f"noise v(xpd.nodea, xpd.nodeb) vforce dec {points} {start:.6e} {stop:.6e}",
        "setplot previous",
        "wrdata detector_noise.txt inoise_spectrum",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def aperture_variance(frequency, density, aperture=DETECTOR_APERTURE):
    """Variance (V^2) of a noise density (V^2/Hz) averaged over the aperture: the density through the window's
    sinc squared. A white density gives density / (2 aperture)."""
    weight = np.sinc(frequency * aperture) ** 2
    return float(np.trapezoid(density * weight, frequency))


def measured(log, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.M)
    if not match:
        raise BenchFailure(f"the measure {name} did not run")
    return float(match[1])


def detector_noise(corner, folder):
    """Input-referred time noise of the detector (s rms) and its parts: the sense amplifier's input-referred
    noise at its decision point, averaged over its aperture, over the sample node's slope at the threshold."""
    folder.mkdir(parents=True, exist_ok=True)
    driven = {"vdd", "sel_low", "sel_acq", "0"}
    held = [node for node in held_nodes(corner.netlist.read_text(), ["xpd ref div sel_low sel_acq up pla plb paa pab "
                                                                    "vdd 0 bbpd"], driven) if node != "xpd.sample"]
    log = ngspice(corner, folder / "edge", decision_deck(corner, held))
    level = re.search(r"^threshold_level (\S+)", log, re.M)
    if not level:
        raise BenchFailure("the detector deck printed no threshold level")
    slope = measured(log, "edge_slope")
    if slope <= 0:
        raise BenchFailure(f"the detector deck gave a sample slope of {slope:.4g} V/s")
    values = [measured(log, f"node_{number}") for number in range(len(held))]
    ngspice(corner, folder / "noise", detector_noise_deck(corner, held, values, float(level[1])))
    frequency, density = read_spectrum(folder / "noise" / "detector_noise.txt")
    volts = math.sqrt(aperture_variance(frequency, density))
    return {"detector_noise_s": volts / slope, "detector_noise_v": volts,
            "detector_density_v2_per_hz": float(np.interp(1e9, frequency, density)),
            "detector_slope_v_per_s": slope, "detector_threshold_v": float(level[1]),
            "detector_decision_s": measured(log, "decision")}


# OTHER SOURCES

def reference_profile():
    offsets, levels = zip(*REFERENCE_PROFILE)
    return list(offsets), list(levels)


def shaped_sequence(count, rate, density, seed):
    """A seeded real sequence at rate whose single-sided spectrum is density (a function of frequency)."""
    frequency = np.fft.rfftfreq(count, 1 / rate)
    shape = np.zeros_like(frequency)
    shape[1:] = np.sqrt(density(frequency[1:]))
    generator = np.random.default_rng(seed)
    spectrum = (generator.normal(size=frequency.size) + 1j * generator.normal(size=frequency.size)) * shape
    return np.fft.irfft(spectrum * math.sqrt(rate * count / 4), count)


def reference_density(frequency):
    """Time-error density (s^2/Hz) of the reference at offset frequency, from the reference profile."""
    offsets, levels = reference_profile()
    level = np.interp(np.log10(np.clip(frequency, offsets[0], offsets[-1])), np.log10(offsets), levels)
    return 2 * 10 ** (level / 10) / (2 * math.pi * F_REF) ** 2


def reference_phase_sequence(count, seed=REFERENCE_SEED, rate=F_REF):
    """Time error of the reference edges (s), one a cycle, whose spectrum follows the reference profile. The same
    seed gives the same sequence, so it can stand in a PWL source."""
    return shaped_sequence(count, rate, reference_density, seed)


def sigma_delta_phase(offsets, lsb):
    """Single-sided phase noise (rad^2/Hz at the LO) of a first-order modulator on the fine code, before the loop."""
    offsets = np.asarray(offsets, dtype=float)
    shaped = (lsb ** 2 / 12) * (2 / SIGMA_DELTA_RATE) * (2 * np.sin(math.pi * offsets / SIGMA_DELTA_RATE)) ** 2
    return shaped / offsets ** 2


# OSCILLATOR FREQUENCY NOISE BY SOURCE

def oscillator_fm(sources, offsets):
    """Single-sided frequency noise (Hz^2/Hz) of the free oscillator at the offsets, by source."""
    offsets = np.asarray(offsets, dtype=float)
    parts = {"tank, white": np.full_like(offsets, sources["vco_white_fm_hz2_per_hz"]),
             "tank, flicker": sources["vco_flicker_fm_hz3_per_hz"] / offsets}
    grid = np.asarray(sources["line_grid_hz"], dtype=float)
    for name, density in sources["line_fm_hz2_per_hz"].items():
        parts[name.replace("_", " ")] = 10 ** np.interp(np.log10(offsets), np.log10(grid), np.log10(density))
    return parts


def white_and_flicker(offsets, density, low=10e3, high=10e6):
    """White level (Hz^2/Hz) and 1/f coefficient (Hz^3/Hz) of a frequency-noise density, fitted between low and
    high, and the corner where they meet."""
    offsets, density = np.asarray(offsets, dtype=float), np.asarray(density, dtype=float)
    inside = (offsets >= low) & (offsets <= high)
    if inside.sum() < 3:
        raise ValueError(f"{inside.sum()} points between {low:.3g} and {high:.3g} Hz")
    matrix = np.c_[np.ones(inside.sum()), 1 / offsets[inside]] / density[inside, None]
    (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones(inside.sum()), rcond=None)
    white, flicker = max(float(white), 0.0), max(float(flicker), 0.0)
    return white, flicker, (flicker / white if white > 0 else math.inf)


# LOOP

def loop_steps(sources):
    """Proportional and integral steps of the low-gear loop (s of time error a decision)."""
    proportional = abs(sources["prop_half_hz"]) / F_LO / F_REF
    integral = sources["fine_lsb_hz"] * INTEGRAL_SHARE / F_LO / F_REF
    return proportional, integral


def bang_bang_loop(reference, oscillator, detector, sigma_delta, proportional, integral, latency=INTEGRAL_LATENCY,
                   hysteresis=0.0):
    """Divider time error and detector input error, one a reference cycle, of the low-gear loop with a sign
    detector whose flip point sits hysteresis / 2 towards its previous decision: each decision moves the next edge
    by the proportional step and, latency cycles later, adds the integral step to the frequency. oscillator and
    sigma_delta are the free oscillator's time increments a cycle and reference and detector the time errors at
    the detector."""
    count = reference.size
    output, error = np.zeros(count), np.zeros(count)
    drift, history, sign = 0.0, [0.0] * latency, 1.0
    for index in range(count - 1):
        error[index] = reference[index] - output[index] + detector[index]
        sign = 1.0 if error[index] + 0.5 * hysteresis * sign > 0 else -1.0
        history.append(sign * integral)
        drift += history.pop(0)
        output[index + 1] = output[index] + sign * proportional + drift + oscillator[index] + sigma_delta[index]
    error[-1] = reference[-1] - output[-1] + detector[-1]
    return output, error


def loop_sequences(sources, count=LOOP_CYCLES, seed=LOOP_SEED):
    """Seeded sequences of every source for bang_bang_loop: reference and detector time errors, and the free
    oscillator's and the sigma-delta's time increments a reference cycle."""
    period = 1 / F_REF
    offsets = np.fft.rfftfreq(count, period)[1:]
    parts = oscillator_fm(sources, offsets)
    frequency = sum(parts.values())
    # A frequency error f held for a reference cycle moves the edge by f / F_LO * period.
    table = (offsets, frequency * (period / F_LO) ** 2)
    oscillator = shaped_sequence(count, F_REF, lambda f: np.interp(f, *table), seed + 1)
    generator = np.random.default_rng(seed + 2)
    detector = generator.normal(scale=sources["detector_noise_s"], size=count)
    residue = generator.uniform(-0.5, 0.5, size=count // 2 + 1)
    sigma_delta = np.repeat(np.diff(residue), 2)[:count] * sources["fine_lsb_hz"] * period / F_LO
    return {"reference": reference_phase_sequence(count, seed), "oscillator": oscillator, "detector": detector,
            "sigma-delta": sigma_delta}


def behavioural_jitter(sources, count=LOOP_CYCLES, seed=LOOP_SEED):
    """Jitter (s) of the bang-bang loop with every source, with none but the detector's (the limit cycle), and
    the detector input's rms error with every source."""
    proportional, integral = loop_steps(sources)
    hysteresis = sources.get("detector_hysteresis_s", DETECTOR_HYSTERESIS)
    sequences = loop_sequences(sources, count, seed)
    output, error = bang_bang_loop(sequences["reference"], sequences["oscillator"], sequences["detector"],
                                   sequences["sigma-delta"], proportional, integral, hysteresis=hysteresis)
    quiet = np.zeros(count)
    limit, _ = bang_bang_loop(quiet, quiet, sequences["detector"], quiet, proportional, integral,
                              hysteresis=hysteresis)
    settled = slice(count // 8, None)
    return {"total": measure.jitter_from_time_error(output[settled], F_REF, *BAND),
            "limit cycle": measure.jitter_from_time_error(limit[settled], F_REF, *BAND),
            "error_rms": float(np.std(error[settled]))}


def loop_transfer(offsets, gain, proportional, integral, latency=INTEGRAL_LATENCY):
    """Open-loop gain of the linearised low-gear loop at the offsets, with a detector gain in 1/s."""
    z = np.exp(2j * math.pi * np.asarray(offsets, dtype=float) / F_REF)
    return gain * (proportional / z + integral * z ** -latency / (1 - 1 / z)) / (1 - 1 / z)


# BUDGET

def linear_loop(sources, offsets):
    """The low-gear loop linearised at the detector gain sqrt(2/pi)/sigma, with sigma the behavioural loop's rms
    input error: its closed-loop transfers (low pass for the reference and detector, high pass for the
    oscillator and sigma-delta), its figures and the behavioural loop's jitter."""
    proportional, integral = loop_steps(sources)
    behaviour = behavioural_jitter(sources)
    gain = math.sqrt(2 / math.pi) / behaviour["error_rms"]
    opened = loop_transfer(offsets, gain, proportional, integral)
    low_pass = np.abs(opened / (1 + opened)) ** 2
    high_pass = np.abs(1 / (1 + opened)) ** 2
    figures = {"detector_gain_per_s": gain, "error_rms_s": behaviour["error_rms"], "proportional_s": proportional,
               "integral_s": integral, "bandwidth_hz": bandwidth(offsets, low_pass),
               "limit_cycle_s": behaviour["limit cycle"], "behavioural_total_s": behaviour["total"]}
    return low_pass, high_pass, figures


def budget(sources, offsets=None):
    """Single-sided phase noise L(f) in dBc/Hz of each source at the LO and its jitter between BAND, through the
    linearised low-gear loop. The limit cycle, which has no linear transfer, is the behavioural loop's jitter with
    no source but the detector's, and "behavioural total" is that loop's jitter with every source."""
    offsets = np.logspace(3, 8, 201) if offsets is None else np.asarray(offsets, dtype=float)
    low_pass, high_pass, figures = linear_loop(sources, offsets)
    oscillator = {name: density / offsets ** 2 for name, density in oscillator_fm(sources, offsets).items()}
    reference_offsets, reference_levels = reference_profile()
    reference = 2 * 10 ** (np.interp(np.log10(offsets), np.log10(reference_offsets), reference_levels) / 10)
    detector = 2 * sources["detector_noise_s"] ** 2 / F_REF * (2 * math.pi * F_LO) ** 2
    curves = {"oscillator, free": sum(oscillator.values())}
    curves |= {f"oscillator {name}": curve * high_pass for name, curve in oscillator.items()}
    curves |= {
        "reference": reference * DIVIDE ** 2 * low_pass,
        "detector": detector * low_pass,
        "sigma-delta": sigma_delta_phase(offsets, sources["fine_lsb_hz"]) * high_pass,
    }
    curves["sum"] = sum(curve for name, curve in curves.items() if name != "oscillator, free")
    levels = {name: 10 * np.log10(curve / 2) for name, curve in curves.items()}
    jitter = {name: measure.jitter_from_phase_noise(offsets, level, F_LO, *BAND) for name, level in levels.items()}
    jitter["limit cycle"] = figures["limit_cycle_s"]
    jitter["behavioural total"] = figures["behavioural_total_s"]
    return offsets, levels, jitter


def bandwidth(offsets, low_pass):
    """Lowest offset where the closed-loop transfer falls through -3 dB, or None."""
    below = np.nonzero(low_pass < 0.5)[0]
    if not below.size or below[0] == 0:
        return None
    index = below[0]
    return float(np.interp(3.0103, -10 * np.log10(low_pass[index - 1:index + 1]), offsets[index - 1:index + 1]))


def key(name):
    return re.sub(r"[^a-z0-9]+", "_", name.lower()).strip("_")


def budget_lines(sources, offsets=None):
    """The budget as printed figures: each oscillator source's free-running L(1 MHz), each source's L(1 MHz) in
    the loop and its jitter share, and the loop it was shaped by."""
    offsets, levels, jitter = budget(sources, offsets)
    _, _, figures = linear_loop(sources, offsets)
    lines = ["# noise budget by source: estimates from device noise and simulated sensitivities (schematic, "
             f"corner {sources['corner']}), shaped by the linearised low-gear loop"]
    for name, density in oscillator_fm(sources, [1e6]).items():
        lines.append(f"free_{key(name)}_1mhz_dbc = {10 * math.log10(float(density[0]) / (2 * 1e6 ** 2)):.2f}")
    for name, level in levels.items():
        lines.append(f"budget_{key(name)}_1mhz_dbc = {float(np.interp(6.0, np.log10(offsets), level)):.2f}")
    for name, value in jitter.items():
        lines.append(f"budget_{key(name)}_ps = {value * 1e12:.4f}")
    lines += [f"budget_loop_bandwidth_mhz = {(figures['bandwidth_hz'] or math.nan) / 1e6:.3f}",
              f"budget_detector_gain_per_ps = {figures['detector_gain_per_s'] * 1e-12:.3f}",
              f"budget_detector_error_ps = {figures['error_rms_s'] * 1e12:.4f}",
              f"budget_proportional_step_ps = {figures['proportional_s'] * 1e12:.4f}"]
    return lines, (offsets, levels, jitter, figures)


def print_budget(sources, offsets=None):
    """Print the budget by source (for a bench that prints it beside a measured total) and return its curves."""
    lines, result = budget_lines(sources, offsets)
    print("\n".join(lines))
    return result


# SOURCES

def noise_sources(corner, folder, tail=None, codes=None, lsb_hz=None):
    """Noise sources of the loop at the corner, for the model's noisy run. Plain dict, SI units:

    vco_white_fm_hz2_per_hz  single-sided frequency-noise density of the free oscillator's tank devices (Hz^2/Hz),
                             white FM, from .noise of the tank at PHASES bias points of the running cycle, weighted
                             by the impulse sensitivity measured with charge kicks; L(f) is this over 2 f^2.
                             Seeded trrandom on the oscillator frequency with sample time dt needs a standard
                             deviation of sqrt(value / (2 dt)) Hz.
    vco_flicker_corner_hz    offset where the tank devices' flicker FM (through the sensitivity's DC term) meets
                             their white FM
    vco_flicker_fm_hz3_per_hz  that flicker FM as K in K/f (Hz^2/Hz at f)
    vco_phase_noise_1mhz_dbc L(1 MHz) of the tank devices alone, white and flicker (dBc/Hz)
    free_white_fm_hz2_per_hz, free_flicker_fm_hz3_per_hz, free_flicker_corner_hz, free_phase_noise_1mhz_dbc
                             the same for the free oscillator with its control lines, a white plus 1/f fit from
                             10 kHz to 10 MHz: the figures for a noisy model run with one oscillator source
    line_gains_hz_per_v      frequency gain of each control line (LINES), from its step in the kick deck;
                             line_swings_v each step's size on its line (code lines too)
    line_grid_hz, line_noise_v2_per_hz, line_fm_hz2_per_hz
                             each control line's voltage noise from .noise (mean over LINE_PHASES) and its frequency
                             noise through its gain, on the grid
    isf_*                    the kicks: phases (rad), settled sensitivity (rad/C), its rms and mean, kick charge (C),
                             the recovery's time constant (s), the share of a step it still held at the next kick,
                             and the largest change of a step read again from the settled crossings alone (rad)
    tank_noise_a2_per_hz     differential noise current at the bias points at the carrier (A^2/Hz), phases in
                             bias_phases_rad; tank_low_a2_per_hz the same on line_grid_hz
    oscillator_hz, codes     the kick deck's own frequency and its (coarse, fine) codes; tail its tail code
    scan_hz                  the preset table's coarse scan when the codes come from it, else empty
    detector_noise_s         input-referred detector noise (s rms), from .noise of the detector at its decision
                             point over its aperture and the sample node's slope; detector_* its parts
    reference_offsets_hz, reference_dbc_per_hz, reference_seed, reference_step_s
                             the reference profile typed in from the specification (-125 dBc/Hz at 10 kHz,
                             1/f^2 to a -150 dBc/Hz floor) and the arguments of reference_phase_sequence
    fine_lsb_hz, sigma_delta_rate_hz  the fine LSB (given, or measured here) and the modulator rate;
                             fine_lsb_measured_hz the kick deck's own, from bit 2
    prop_half_hz             frequency step of one low-gear proportional half, from the kick deck
    detector_hysteresis_s    not returned: a caller that has measured it at the corner may add it, and the
                             behavioural loop then uses it in place of DETECTOR_HYSTERESIS
    decks                    the decks that made the figures, with their folders (scan is None: the codes come
                             from the preset table of make loop-codes)
    """
    folder.mkdir(parents=True, exist_ok=True)
    if codes is None:
        tail, coarse, fine, _ = preset_codes(corner)
        scan = json.loads(CODES.read_text())[corner.name].get("scan_hz", {})
        reads = [float(value) for value in scan.values()]
    elif tail is None:
        raise ValueError("given codes need their tail code")
    else:
        (coarse, fine), reads = codes, []

    # Kick deck and detector side by side
    driven = set(step(coarse, fine)) | set(tail_lines(tail)) | {"amp_en", "vdd", "en", "tankp", "tankn", "0"}
    held = held_nodes(corner.netlist.read_text(), tank_instances(), driven)
    deck, kicks, plan, moments = isf_deck(corner, coarse, fine, tail, 1 / F_LO, held)
    log, detector = parallel([(ngspice, (corner, folder / "isf", deck)),
                              (detector_noise, (corner, folder / "detector"))])
    watched = [node for node, _ in LINES.values()] + list(CODE_LINES.values())
    time, positive, negative, *levels = measure.read_wrdata(folder / "isf" / "tank.txt", 2 + len(watched),
                                                           repeated="last")
    values = read_held(log, len(held), PHASES)

    # Settled kicks on their own stretch, then the code and line steps
    names = list(LINES) + list(CODE_LINES)
    first = plan[0][1]
    difference = positive - negative
    fit = phase_fit(time, difference, kicks, end=first)
    period = fit["period"]
    sensitivity = fit["steps"] / ISF_CHARGE
    coefficients = fourier_fit(fit["phases"], sensitivity)
    fitted_rms = float(np.sqrt(np.mean((sensitivity - fourier_value(coefficients, fit["phases"])) ** 2)))
    settled = settled_share(fit, ISF_SPACING * period)
    late = late_read(time, difference, kicks, fit, end=first)
    frequency_steps, swings = segment_steps(time, difference, plan, dict(zip(names, levels)))
    gains = {name: frequency_steps[name] / swings[name] for name in LINES}
    code_steps = {name: frequency_steps[name] for name in CODE_LINES}

    # Device noise at the running cycle
    bias_phases = moment_phases(time, difference, moments)
    high, low = np.interp(moments, time, positive), np.interp(moments, time, negative)
    carrier, low_band, line_noise = tank_noise(corner, folder / "tank_noise", (coarse, fine), tail, high, low, held,
                                               values, 1 / period)
    grid = low_frequencies()
    weights = fourier_value(coefficients, bias_phases)
    white_fm = float(np.mean(weights ** 2 * carrier)) / (2 * math.pi) ** 2
    flicker = one_over_f(grid, flicker_fm(grid, low_band, carrier, weights))
    line_fm = {name: (gains[name] ** 2 * density).tolist() for name, density in line_noise.items()}
    total = white_fm + flicker / grid + sum(np.array(density) for density in line_fm.values())
    free_white, free_flicker, free_corner = white_and_flicker(grid, total)

    def level_1mhz(density):
        return 10 * math.log10(density / (2 * 1e6 ** 2))

    measured_lsb = abs(code_steps["fine_bit2"]) / (1 << FINE_STEP_BIT)
    reference_offsets, reference_levels = reference_profile()
    return {
        "corner": corner.name,
        "codes": [int(coarse), int(fine)],
        "tail": int(tail),
        "scan_hz": reads,
        "oscillator_hz": 1 / period,
        "vco_white_fm_hz2_per_hz": white_fm,
        "vco_flicker_fm_hz3_per_hz": flicker,
        "vco_flicker_corner_hz": flicker / white_fm,
        "vco_phase_noise_1mhz_dbc": level_1mhz(white_fm + flicker / 1e6),
        "free_white_fm_hz2_per_hz": free_white,
        "free_flicker_fm_hz3_per_hz": free_flicker,
        "free_flicker_corner_hz": free_corner,
        "free_phase_noise_1mhz_dbc": level_1mhz(float(np.interp(6.0, np.log10(grid), total))),
        "line_gains_hz_per_v": gains,
        "line_swings_v": swings,
        "line_grid_hz": grid.tolist(),
        "line_noise_v2_per_hz": {name: density.tolist() for name, density in line_noise.items()},
        "line_fm_hz2_per_hz": line_fm,
        "isf_phases_rad": fit["phases"].tolist(),
        "isf_rad_per_c": sensitivity.tolist(),
        "isf_fourier": coefficients.tolist(),
        "isf_rms_rad_per_c": float(np.sqrt(np.mean(fourier_value(coefficients, np.linspace(0, 2 * math.pi, 256,
                                                                                          endpoint=False)) ** 2))),
        "isf_mean_rad_per_c": float(coefficients[0]),
        "isf_fit_error_rad_per_c": fitted_rms,
        "isf_crossing_residual_s": fit["residual_s"],
        "isf_charge_c": ISF_CHARGE,
        "isf_decay_s": fit["decay_s"],
        "isf_transient_rad": fit["transients"].tolist(),
        "isf_settled_share": settled,
        "isf_late_read_rad": late,
        "bias_phases_rad": bias_phases.tolist(),
        "tank_noise_a2_per_hz": carrier.tolist(),
        "tank_low_a2_per_hz": low_band.tolist(),
        **detector,
        "reference_offsets_hz": reference_offsets,
        "reference_dbc_per_hz": reference_levels,
        "reference_seed": REFERENCE_SEED,
        "reference_step_s": 1 / F_REF,
        "fine_lsb_hz": measured_lsb if lsb_hz is None else float(lsb_hz),
        "fine_lsb_measured_hz": measured_lsb,
        "prop_half_hz": code_steps["prop_half"],
        "sigma_delta_rate_hz": SIGMA_DELTA_RATE,
        "decks": {"scan": None, "isf": str(folder / "isf"), "tank_noise": str(folder / "tank_noise"),
                  "detector": str(folder / "detector")},
    }


# BENCH

def noise(corner):
    folder = corner.folder / "noise"
    sources = noise_sources(corner, folder)
    print("# estimates from device noise and simulated sensitivities, schematic tank, linearised low-gear loop")
    print(f"coarse_code = {sources['codes'][0]}")
    print(f"fine_code = {sources['codes'][1]}")
    print(f"tail_code = {sources['tail']}")
    print(f"isf_oscillator_ghz = {sources['oscillator_hz'] / 1e9:.5f}")
    print(f"isf_rms_rad_per_pc = {sources['isf_rms_rad_per_c'] * 1e-12:.4f}")
    print(f"isf_mean_rad_per_pc = {sources['isf_mean_rad_per_c'] * 1e-12:.4f}")
    print(f"isf_fit_error_rad_per_pc = {sources['isf_fit_error_rad_per_c'] * 1e-12:.4f}")
    print(f"isf_decay_ns = {sources['isf_decay_s'] * 1e9:.3f}")
    print(f"isf_settled_share = {sources['isf_settled_share']:.4f}")
    print(f"isf_late_read_mrad = {sources['isf_late_read_rad'] * 1e3:.3f}")
    print(f"isf_crossing_residual_fs = {sources['isf_crossing_residual_s'] * 1e15:.3f}")
    print(f"vco_white_fm_hz2_per_hz = {sources['vco_white_fm_hz2_per_hz']:.4g}")
    print(f"vco_flicker_corner_khz = {sources['vco_flicker_corner_hz'] / 1e3:.4g}")
    print(f"vco_phase_noise_1mhz_dbc = {sources['vco_phase_noise_1mhz_dbc']:.2f}")
    print(f"free_white_fm_hz2_per_hz = {sources['free_white_fm_hz2_per_hz']:.4g}")
    print(f"free_flicker_corner_khz = {sources['free_flicker_corner_hz'] / 1e3:.4g}")
    print(f"free_phase_noise_1mhz_dbc = {sources['free_phase_noise_1mhz_dbc']:.2f}")
    for name, gain in sources["line_gains_hz_per_v"].items():
        print(f"gain_{name}_mhz_per_mv = {gain * 1e-9:.5f}")
    grid = np.array(sources["line_grid_hz"])
    for name, density in sources["line_noise_v2_per_hz"].items():
        print(f"noise_{name}_1mhz_nv = {math.sqrt(float(np.interp(6.0, np.log10(grid), density))) * 1e9:.3f}")
    print(f"fine_lsb_khz = {sources['fine_lsb_measured_hz'] / 1e3:.2f}")
    print(f"prop_half_khz = {sources['prop_half_hz'] / 1e3:.2f}")
    print(f"detector_noise_fs = {sources['detector_noise_s'] * 1e15:.2f}")
    print(f"detector_density_nv = {math.sqrt(sources['detector_density_v2_per_hz']) * 1e9:.3f}")
    print(f"detector_slope_mv_per_ps = {sources['detector_slope_v_per_s'] * 1e-9:.2f}")
    offsets, levels, jitter, figures = print_budget(sources)
    print(f"jitter_estimate_ps = {jitter['sum'] * 1e12:.4f}")
    record = dict(sources, offsets_hz=offsets.tolist(), levels_dbc={name: level.tolist() for name, level in levels.items()},
                  jitter_s=jitter, loop=figures)
    (corner.folder / "noise.json").write_text(json.dumps(record, indent=1))
