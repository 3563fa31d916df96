import json
import math
import re
import time

import numpy as np

import cosim
import measure
import model_fit
from decks import (DIVIDE, EDGE, F_LO, F_REF, FINE_BITS, PARKED, PROP, ROOT, THERM, TMAX, BenchFailure,
                   coarse_lines, deck_head, fine_lines, ngspice, parallel, preset_codes, preset_threshold, step,
                   tail_lines)
from detector import detector_threshold, pin_offsets, threshold_from
from oscillator import START_COARSE, START_FINE
from tank import TAIL_START, tail_search, tank_frequencies

WINDOW_SCAN = 2e-9
SETTLE_SCAN = 4e-9                # four thermometer cells turn on at each scan step and ring for about 3 ns
WINDOW_FIT = 2e-9
LEAD_FIT = 40e-9                  # at slow the frequency creeps 0.3 MHz from 20 to 27 ns after the kick, and 20 kHz more after 40 ns
# A fine or proportional change leaves a tail through its varactors' gate resistors that decays with about 2.6 ns
# at slow, 4% of the step 4 ns after it, so each wait grows with the logarithm of its step, to leave about 5 kHz.
SETTLE_BITS = [4e-9, 6e-9, 8e-9, 10e-9, 12e-9, 14e-9, 15e-9, 17e-9]
SETTLE_HALVES = {"pla": 4e-9, "plb": 4e-9}
LSB_GUESS = 0.14e6                # fine LSB used only to aim the fine code at the target before the fit
HALVES = {"pla": 0, "plb": 1, "paa": 0, "pab": 1}   # each half's level away from its parked state
LOW_HALVES = ("pla", "plb")
# ngspice lowers trtol to 1 in any deck with an XSPICE device unless xtrtol is set. The tank decks run at the
# default of 7, and the decks that feed each other must keep one truncation rule.
XTRTOL = "set xtrtol=7"
RESIDUAL_SHARE = 0.1              # a fit whose drift residual passes this share of its smallest step fails
REVERSAL_LIMIT = 4                # cycles after the settling run's crossing within which the decision must reverse
RECROSSINGS = 3                   # detector reversals the settling run must show in its 32 judged cycles


# OSCILLATOR AT THE CORNER


def find_code(corner):
    """The tail code of the logic's search at the START codes, then a scan of coarse codes at that tail code,
    in one deck. Returns the coarse code that puts the target near the middle of the fine range, the fine code
    aimed at it, the scan, the frequency aimed at, and the search."""
    # Only cells turning on settle within a few ns, so the scan climbs from the search's own code.
    scan = [START_COARSE, 42, 52, 63]
    search = tail_search(corner, "tail_search", START_COARSE, START_FINE, hold=SETTLE_SCAN + WINDOW_SCAN,
                         then=[(step(code, START_FINE), SETTLE_SCAN + WINDOW_SCAN) for code in scan[1:]])
    windows = [(search["end_s"] - WINDOW_SCAN, search["end_s"])]
    windows += [(end - WINDOW_SCAN, end) for _, end in search["segments"]]
    try:
        found = [measure.window_frequency(search["time"], search["difference"], *window) for window in windows]
    except ValueError as error:
        raise BenchFailure(f"scan: {error}") from None
    # The tank's capacitance, and so 1/f squared, is close to linear in the coarse code.
    slope, offset = np.polyfit(scan, 1 / np.array(found) ** 2, 1)
    coarse = min(max(int(round((1 / F_LO ** 2 - offset) / slope)), 0), 63)
    near = float(slope * coarse + offset) ** -0.5
    # A code of the form 4k+1 dithers into its neighbours by bits 0 and 1 alone, so the transistor deck bridges
    # only those two fine lines.
    fine = min(max(4 * int(round((128 + (F_LO - near) / LSB_GUESS - 1) / 4)) + 1, 17), 237)
    return coarse, fine, dict(zip(scan, found)), near + (fine - 128) * LSB_GUESS, search


def interleaved_rises(reads):
    """Rises of the changed states over the mean of their neighbouring reference reads, from reads taken as
    reference, change, reference, ... reference. A linear drift drops out. The residual is the largest difference,
    at any change, between that mean and a cubic through the four nearest reference reads, so it shows the curved
    drift that the interleaving leaves in."""
    reads = np.asarray(reads, dtype=float)
    if reads.ndim != 1 or reads.size < 7 or reads.size % 2 == 0 or not np.all(np.isfinite(reads)):
        raise ValueError("interleaved reads need an odd count of at least seven finite values")
    references = reads[0::2]
    middle = 0.5 * (references[:-1] + references[1:])
    rises = reads[1::2] - middle
    residual = 0.0
    for index in range(middle.size):
        first = min(max(index - 1, 0), references.size - 4)
        points = np.arange(first, first + 4)
        curve = np.polyval(np.polyfit(points - index, references[points], 3), 0.5)
        residual = max(residual, abs(curve - middle[index]))
    return rises, references, float(residual)


def fit_at(corner, coarse, fine, tail):
    """One settled deck at the chosen codes: each fine bit that the low-gear runs move and each low-gear half
    toggled in turn between reads of the operating state. Returns the model parameters, the operating state's
    frequency and the fit."""
    bits = moving_bits(fine)
    reference = step(coarse, fine)
    changes = [step(coarse, fine ^ (1 << bit)) for bit in bits]
    changes += [step(coarse, fine, PARKED | {half: HALVES[half]}) for half in LOW_HALVES]
    waits = [SETTLE_BITS[bit] for bit in bits] + [SETTLE_HALVES[half] for half in LOW_HALVES]
    reads = tank_frequencies(corner, "fit", [reference] + sum(([change, reference] for change in changes), []),
                             WINDOW_FIT, tail, lead=LEAD_FIT, settle=[0.0] + sum(([wait, wait] for wait in waits), []))
    rises, references, residual = interleaved_rises(reads)
    measured_bits = {bit: abs(rise) for bit, rise in zip(bits, rises)}
    if any(((fine >> bit) & 1 == 0) != (rise > 0) for bit, rise in zip(bits, rises)):
        raise BenchFailure(f"a fine bit moved the frequency the wrong way: {[round(r / 1e6, 4) for r in rises]} MHz")
    halves = {half: rise * (1 if HALVES[half] else -1) for half, rise in zip(LOW_HALVES, rises[len(bits):])}
    if any(value <= 0 for value in halves.values()):
        raise BenchFailure(f"a proportional half moved the frequency the wrong way: {halves}")
    smallest = min(list(measured_bits.values()) + list(halves.values()))
    if residual > RESIDUAL_SHARE * smallest:
        raise BenchFailure(f"the fit deck drifts: residual {residual / 1e3:.1f} kHz against {smallest / 1e3:.1f} kHz "
                           "for its smallest step")

    # Bits and halves that no low-gear run moves are held, so only the operating frequency depends on them.
    # They take binary weights of the measured LSB and the acquisition halves the low halves' weight, which
    # keeps the model's frequency at the operating codes exact.
    lsb = measured_bits[bits[0]] / (1 << bits[0])
    weights = [measured_bits.get(bit, lsb * (1 << bit)) for bit in range(8)]
    low = 0.5 * (halves["pla"] + halves["plb"])
    operating = float(np.mean(references))
    measured = {
        "f_fine0": operating - sum(weights[bit] for bit in range(8) if (fine >> bit) & 1),
        "prop_state": PARKED,
        "fine_bits": weights,
        "prop_steps": halves | {"paa": low, "pab": low},
    }
    parameters = model_fit.fit_parameters(measured, t_fit=corner.temp)
    return parameters, operating, {"reads_hz": reads, "residual_hz": residual, "smallest_step_hz": smallest,
                                   "bits": bits}


def model_preset(parameters, target):
    """Fine code and fraction (1/256 LSB) whose dithered average puts the model's parked oscillator on target."""
    levels = [model_fit.frequency(parameters, fine_lines(code) | PARKED) for code in range(256)]
    for code in range(255):
        low, high = levels[code], levels[code + 1]
        if low <= target < high:
            return code, int(round((target - low) / (high - low) * 256)) % 256
    raise BenchFailure(f"the model's fine range {levels[0] / 1e9:.5f} to {levels[-1] / 1e9:.5f} GHz misses the target")


# BEHAVIOURAL OSCILLATOR WITH THE TRANSISTOR DETECTOR

def osdi_path():
    path = ROOT / "build" / "model" / "vco_div32.osdi"
    if not path.is_file():
        raise BenchFailure(f"{path} is missing; run make build")
    return path


def model_deck(corner, folder, parameters, preset, start_offset, cycles, close_after, threshold, edge, period,
               logic=True):
    """Behavioural oscillator and dividers, the transistor detector and the RTL in low gear, from a preset
    and a set offset, with the reference at the given period. Without the logic the oscillator holds the
    preset code with its halves parked, for a threshold sweep."""
    release = 2e-9
    delay = release + 2 * period
    # Divider edges fall at integer phase, so ph0 places the first one start_offset after the reference edge.
    fine, frac = preset
    divided = model_fit.frequency(parameters, fine_lines(fine) | PARKED) / DIVIDE
    first = delay + 25e-12 + threshold + start_offset
    phase0 = (-first * divided) % 1.0
    nodes = {port: "0" if port == "vss" else port for port in model_fit.PORTS}
    if logic:
        controls = cosim.loop_instance(folder, nodes={}, vdd=corner.vdd, fine_preset=fine, frac_preset=frac,
                                       coarse_preset=0, tail_preset=TAIL_START, gear=2, hold=0,
                                       close_after=close_after, bridged=FINE_BITS + ["sel_low", "sel_acq"])
        controls.append(f"vrst rst_n 0 pwl(0 0 {release:.6e} 0 {release + EDGE:.6e} {{vdd}})")
    else:
        nodes |= {half: f"{half}_held" for half in PROP}
        controls = [f"v{name} {name} 0 {level * corner.vdd:.4f}" for name, level in fine_lines(fine).items()]
        controls += [f"v{half} {half}_held 0 {level * corner.vdd:.4f}" for half, level in PARKED.items()]
        controls += ["vsel_low sel_low 0 {vdd}", "vsel_acq sel_acq 0 0"]
    stop = delay + (cycles + 1) * period
    lines = deck_head(corner, "* behavioural loop with the transistor detector")
    lines += [
        "vvdd vdd 0 {vdd}",
        f"vrefsrc refsrc 0 pulse(0 {{vdd}} {delay:.6e} 50p 50p {period / 2 - 50e-12:.6e} {period:.9e})",
        "rref refsrc ref 100",
        "xpd ref div sel_low sel_acq up pla plb paa pab vdd 0 bbpd",
        *[f"xl{name} {name}_load {name} vdd 0 sg13g2_inv_1" for name in PROP],
        *model_fit.model_lines("nvco", nodes, parameters, ph0=phase0, t_edge=edge),
        *controls,
        ".control",
        f"pre_osdi {osdi_path()}",
        "set wr_singlescale",
        XTRTOL,
        "save ref div up",
        f"tran 2p {stop:.6e} 0 10p",
        "wrdata loop.txt v(ref) v(div) v(up)",
        ".endc",
        ".end",
    ]
    ngspice(corner, folder, "\n".join(lines) + "\n")
    time_, ref, div, up = measure.read_wrdata(folder / "loop.txt", 3, repeated="last")
    return pin_offsets(time_, ref, div, up, corner.vdd)


def model_threshold(corner, parameters, fine, edge):
    """The detector's flip point against the model's divider edge, whose shape is not the TSPC stage's: the
    model holds its code while the reference runs 1 ps a cycle slower, so the divider edge walks from +20 ps
    to -20 ps."""
    period = DIVIDE / model_fit.frequency(parameters, fine_lines(fine) | PARKED) + 1e-12
    edges = model_deck(corner, corner.folder / "model_threshold", parameters, (fine, 0), 20e-12, 41, 0, 0.0, edge,
                       period, logic=False)
    return threshold_from(edges)


def settling(corner, parameters, preset, threshold, edge, period):
    """Low gear from a 20 ps offset; the run must cross, reverse and recross, and holds 32 cycles after the crossing."""
    start = 20e-12
    rate = 0.5 * (parameters["k_pla"] + parameters["k_plb"]) / F_LO / F_REF    # seconds a cycle, mean half-step
    cycles = int(math.ceil(1.25 * start / rate)) + 40
    for attempt in range(3):
        folder = corner.folder / f"settling{attempt}"
        edges = model_deck(corner, folder, parameters, preset, start, cycles, 0, threshold, edge, period)
        _, offsets, decisions = edges
        # The divider edge of the model is not the sweep's, so the run's own decisions place its threshold.
        flips = np.nonzero(decisions != decisions[0])[0]
        if flips.size:
            own = threshold_from((None, offsets[flips[0] - 1:], decisions[flips[0] - 1:]))
            error = offsets - own
            crossing = measure.first_zero_crossing(error)
            if crossing is not None and crossing + 32 <= len(error):
                break
        cycles *= 2
    else:
        raise BenchFailure("the settling run never crossed zero and held 32 cycles after it")
    window = error[crossing:crossing + 32]
    # A detector stuck after the crossing lets the offset run on slowly, so demand reversals.
    # The recrossings are the detector's own reversals: the error's sign against the estimated threshold
    # flickers within the estimate's tenth of a picosecond once the limit cycle is that small.
    reverse = np.nonzero(decisions[crossing:] != decisions[crossing - 1])[0]
    flips = int(np.count_nonzero(np.diff(decisions[crossing:crossing + 32].astype(int)) != 0))
    return {"error_ps": (error * 1e12).tolist(), "decisions": decisions.astype(int).tolist(), "crossing": crossing,
            "threshold_ps": own * 1e12, "start_ps": error[0] * 1e12, "cycles_run": cycles,
            "wander_ps": measure.wander(window) * 1e12, "recrossings": flips,
            "error_sign_changes": int(np.count_nonzero(np.diff(np.sign(window)) != 0)),
            "reversal_cycles": int(reverse[0]) if reverse.size else None}


# EVERY ANALOG BLOCK ON TRANSISTORS

CLOSED_CYCLES = 10
LEAD_TRANSISTORS = 12e-9          # from the kick to the dividers' release; swing and pinning node settle within it
COUNT_CYCLES = 32                 # tank cycles a count, one divider period, over which the dividers' pattern averages
COUNT_START = 19e-9               # from the kick; at tt the fast part of the tank's start-up has settled by then
COUNT_LEVELS = (1, 0, 1)          # the detector's held decision in each count: late, early, late
SETTLE_COUNT = SETTLE_HALVES["pla"]
# A lone reference edge decides early while div32 is high and late while it is low. It is placed in these
# parts of the divider period after a div32 rise, over 300 ps clear of both div32 edges.
PHASES = {0: (0.05, 0.45), 1: (0.55, 0.95)}
STEP = 10e-12
RELEASE_LOGIC = 1e-9
MARGIN = 0.2e-9


def moving_bits(code):
    """Fine bits that can change while a low-gear run of a few tens of cycles dithers within one code either side."""
    return [bit for bit in range(8) if len({((code + shift) >> bit) & 1 for shift in (-1, 0, 1)}) > 1]


def centre_of(counts):
    """Centre frequency and half-step from counts taken with the halves at A, B and A. The first and last A counts
    are drawn in a line to the B count's time, so a linear drift drops out. counts holds (frequency, time) pairs."""
    if len(counts) != 3:
        raise ValueError(f"{len(counts)} counts, three needed (A, B, A)")
    (first, first_at), (middle, middle_at), (last, last_at) = [(float(f), float(t)) for f, t in counts]
    if not all(math.isfinite(value) and value > 0 for value in (first, middle, last)):
        raise ValueError("a count is not a positive frequency")
    if not first_at < middle_at < last_at:
        raise ValueError("the counts are not in the order A, B, A")
    level = first + (last - first) * (middle_at - first_at) / (last_at - first_at)
    return 0.5 * (level + middle), 0.5 * (level - middle)


def period_alternation(*segments):
    """Mean absolute difference between each period and the mean of its two neighbours, over runs of rising edges
    each taken on its own. For periods that alternate it is the difference of consecutive periods, and a steady
    drift of the period drops out."""
    steps = []
    for edges in segments:
        edges = np.asarray(edges, dtype=float)
        if edges.ndim != 1 or edges.size < 4 or not np.all(np.isfinite(edges)):
            raise ValueError("each run needs at least four finite edges, three periods")
        periods = np.diff(edges)
        if np.any(periods <= 0):
            raise ValueError("edges are not increasing")
        steps.append(np.abs(periods[1:-1] - 0.5 * (periods[:-2] + periods[2:])))
    if not steps:
        raise ValueError("no edges")
    return float(np.mean(np.concatenate(steps)))


def count_lines(name, begin):
    """A count of COUNT_CYCLES tank periods from the first rising crossing after begin. meas rounds its result to
    seven digits, so the span is measured as one interval (0.15 ppm) rather than as two crossing times."""
    return ["let tank = v(xdut.tankp) - v(xdut.tankn)",
            f"meas tran {name}_span trig tank val=0 rise=1 td={begin} targ tank val=0 rise={COUNT_CYCLES + 1} "
            f"td={begin}",
            f"meas tran {name}_first when tank=0 rise=1 td={begin}",
            f"let {name}_hz = {COUNT_CYCLES} / {name}_span",
            f"let {name}_at = {name}_first + 0.5 * {name}_span"]


def decision_lines(level, half, vdd):
    """One reference edge that sets the detector's held decision to level, at the first time after now that lies
    in that level's part of the divider period, then a stop after the next count."""
    low, high = PHASES[level]
    return [
        f"meas tran latest when v(div32)={half:.4f} rise=last",
        f"let earliest = now + {MARGIN:.6e}",
        f"let base = latest + per * floor((earliest - latest - {low} * per) / per)",
        "let fire = earliest",
        f"if earliest - base > {high} * per",
        f"  let fire = base + per + {low} * per",
        "end",
        "let delay = fire - 25p",
        f"alter @vrefsrc[pulse] = [ 0 {vdd} $&delay 50p 50p 1.5n 1 ]",
        f"let begin = fire + {SETTLE_COUNT:.6e}",
        f"let now = begin + {COUNT_CYCLES + 1.5} / a1_hz",
        "stop when time = $&now",
        "print fire",
        "resume",
    ]


def count_control(begin, first_stop, half, vdd):
    """The deck's control from its first stop, after the first count, to the reference's centre period (per) and
    the latest divider edge."""
    return [
        # COUNTS
        "set numdgt=15",
        *count_lines("a1", f"{begin:.6e}"),
        f"let per = {DIVIDE} / a1_hz",
        f"let now = {first_stop:.6e}",
        *decision_lines(COUNT_LEVELS[1], half, vdd),
        *count_lines("b", "$&begin"),
        *decision_lines(COUNT_LEVELS[2], half, vdd),
        *count_lines("a2", "$&begin"),
        "let level_a = a1_hz + (a2_hz - a1_hz) * (b_at - a1_at) / (a2_at - a1_at)",
        "let centre = 0.5 * (level_a + b_hz)",
        f"let per = {DIVIDE} / centre",
        "print a1_hz a1_at b_hz b_at a2_hz a2_at per",
        f"meas tran latest when v(div32)={half:.4f} rise=last",
    ]


def transistor_deck(corner, folder, coarse, fine, tail, threshold, period_guess, offsets):
    """The counts and the steps, one after the other. The reference is held low while the oscillator settles.
    Lone reference edges set the detector's decision, and with it both low-gear halves, to late, early and late
    for three counts of the tank, and the reference then starts at the centre of the A and B counts. The first
    edge comes while the dividers are still held, with div32 low. The deck stops before each later edge, places it
    from its own divider edges and resumes. After the counts it places the reference so that the detector sees the
    divider offset by the first step (positive: divider late). After CLOSED_CYCLES it stops again while the
    reference is low and moves the reference's phase so that the next divider edge meets it offset by the next step."""
    release = LEAD_TRANSISTORS
    begin = COUNT_START
    first = release - 1e-9
    if begin - first < SETTLE_COUNT:
        raise BenchFailure("the first count would start before the halves settle")
    first_stop = begin + (COUNT_CYCLES + 1.5) * period_guess / DIVIDE
    moving = [FINE_BITS[bit] for bit in moving_bits(fine)]
    # Lines that do not move are held by sources at their codes, since every dac bridge adds time steps.
    tail_lines_on = tail_lines(tail)
    tail_lines_on.pop("tail_en")
    held = {name: level for name, level in (coarse_lines(coarse) | fine_lines(fine) | tail_lines_on).items()
            if name not in moving} | {"sel_acq": 0, "sel_low": 1}
    logic = cosim.loop_instance(folder, nodes={}, vdd=corner.vdd, fine_preset=fine, frac_preset=0,
                                coarse_preset=coarse, tail_preset=tail, gear=2, hold=0, close_after=0,
                                held=cosim.held_mask(held), bridged=moving)
    half = corner.vdd / 2
    stop = first_stop + (3 + len(offsets) * (CLOSED_CYCLES + 1) + 2) * period_guess
    lines = deck_head(corner, "* every analog block on transistors with the RTL")
    lines += [
        "vvdd vdd 0 {vdd}",
        "iiref vdd iref 20u",
        "ven en 0 {vdd}",
        "vtail_en tail_en 0 {vdd}",
        f"vrefsrc refsrc 0 pulse(0 {{vdd}} {first - 25e-12:.6e} 50p 50p 1.5n 1)",
        "rref refsrc ref 100",
        f"vrst rst_n 0 pwl(0 0 {RELEASE_LOGIC:.6e} 0 {RELEASE_LOGIC + EDGE:.6e} {{vdd}})",
        f"vdivrst div_rst_src 0 pwl(0 {{vdd}} {release:.6e} {{vdd}} {release + EDGE:.6e} 0)",
        "xdivrst div_rst div_rst_src vdd 0 sg13g2_buf_2",
        *[f"v{name} {name} 0 {level * corner.vdd:.4f}" for name, level in held.items()],
        "xdut ref iref en div_rst lo_p lo_n up sel_low sel_acq " + " ".join(FINE_BITS) + " " + " ".join(THERM)
        + " b0 b1 tail0 tail1 tail2 tail3 tail_en 0 amp_low amp_high div32 div64 vdd 0 pll_top",
        "xlop lo_p 0 cap_cmim w=8.16u l=8.16u",
        "xlon lo_n 0 cap_cmim w=8.16u l=8.16u",
        f'.include "{ROOT / "spice" / "pll_top.sp"}"',
        *logic,
        ".ic v(xdut.tankp)={vdd+0.3} v(xdut.tankn)={vdd-0.3}",
        ".control",
        "set wr_singlescale",
        XTRTOL,
        "save ref div32 up xdut.pla xdut.plb xdut.tankp xdut.tankn",
        f"stop when time = {first_stop:.6e}",
        f"tran {TMAX:.6e} {stop:.6e} 0 {TMAX:.6e}",
        *count_control(begin, first_stop, half, corner.vdd),
    ]
    for index, offset in enumerate(offsets):
        if index:
            # The divider edge that met the last judged reference edge, found a little before it
            lines += [f"let tnext = target + {CLOSED_CYCLES - 1} * per - 2n",
                      f"meas tran edge when v(div32)={half:.4f} rise=1 td=$&tnext",
                      "let latest = edge",
                      "let now = last"]
        lines += [
            # PLACEMENT
            f"let target = latest - {threshold + offset:.6e}",
            f"while target < now + {MARGIN:.6e}",
            "  let target = target + per",
            "end",
            "let delay = target - 25p",
            "let width = per / 2 - 50p",
            f"alter @vrefsrc[pulse] = [ 0 {corner.vdd} $&delay 50p 50p $&width $&per ]",
            # The last cycle's decision is read 0.8 of a period after its edge.
            f"let last = target + {CLOSED_CYCLES - 1 + 0.95} * per",
            "stop when time = $&last",
            "echo placed $&target $&per",
            "resume",
        ]
    lines += [
        "wrdata run.txt v(ref) v(div32) v(up) v(xdut.pla) v(xdut.plb) v(xdut.tankp)-v(xdut.tankn)",
        ".endc",
        ".end",
    ]
    log = ngspice(corner, folder, "\n".join(lines) + "\n")
    printed = cosim.held_values(log, held)
    if printed != held:
        raise BenchFailure(f"the logic's held lines {printed} differ from the deck's sources {held}")
    found = [[float(value) for value in line.split()[1:]] for line in log.splitlines() if line.startswith("placed ")]
    if len(found) != len(offsets):
        raise BenchFailure(f"the deck in {folder} placed its reference {len(found)} times, {len(offsets)} expected")
    values = {name: printed_values(log, name) for name in ("a1_hz", "a1_at", "b_hz", "b_at", "a2_hz", "a2_at", "per")}
    if any(len(found_values) != 1 for found_values in values.values()):
        raise BenchFailure(f"the deck in {folder} did not print its three counts and its period once")
    decided = printed_values(log, "fire")
    if len(decided) != 2:
        raise BenchFailure(f"the deck in {folder} placed {len(decided)} decision edges, 2 expected")
    data = measure.read_wrdata(folder / "run.txt", 6, repeated="last")
    counts = [(values[f"{name}_hz"][0], values[f"{name}_at"][0]) for name in ("a1", "b", "a2")]
    return data, counts, [first] + decided, [target for target, _ in found], values["per"][0]


def printed_values(log, name):
    """Every value that the deck's print wrote for a scalar of that name."""
    return [float(value) for value in re.findall(rf"^{re.escape(name)} = (\S+)$", log, re.M)]


def transistor_run(corner, name, coarse, fine, tail, threshold, period_guess, offsets):
    """The counts at A, B and A, then the closed cycles after each step's placement."""
    folder = corner.folder / name
    (time_, ref, div, up, pla, plb, tank), deck_counts, decided, targets, period = transistor_deck(
        corner, folder, coarse, fine, tail, threshold, period_guess, offsets)
    half = corner.vdd / 2
    tank_edges = measure.crossings(time_, tank, 0.0, "rise")
    div_edges = measure.crossings(time_, div, half, "rise")

    # Counts, read again from the saved tank, with the halves checked over each
    counts = []
    for index, ((deck_hz, deck_at), level) in enumerate(zip(deck_counts, COUNT_LEVELS)):
        start = int(np.argmin(np.abs(tank_edges - (deck_at - 0.5 * COUNT_CYCLES / deck_hz))))
        if start + COUNT_CYCLES >= tank_edges.size:
            raise BenchFailure(f"{name}: count {index} runs past the saved tank")
        span = tank_edges[[start, start + COUNT_CYCLES]]
        hz = COUNT_CYCLES / (span[1] - span[0])
        if abs(hz - deck_hz) > 1e-6 * deck_hz or abs(span.mean() - deck_at) > 1e-13:
            raise BenchFailure(f"{name}: count {index} reads {hz / 1e6:.4f} MHz from the saved tank against "
                               f"{deck_hz / 1e6:.4f} MHz in the deck")
        levels = {(int(np.interp(at, time_, pla) > half), int(np.interp(at, time_, plb) > half)) for at in span}
        if levels != {(level, level)}:
            raise BenchFailure(f"{name}: the low-gear halves read {sorted(levels)} over count {index}, both at "
                               f"{level} expected")
        if decided[index] >= span[0] - SETTLE_COUNT + 1e-12:
            raise BenchFailure(f"{name}: count {index} starts less than {SETTLE_COUNT * 1e9:.0f} ns after its "
                               "decision edge")
        counts.append((deck_hz, deck_at))
    centre, half_step = centre_of(counts)

    # A measure that finds nothing keeps its old value in ngspice, so the deck's own period is checked here.
    if abs(period - DIVIDE / centre) > 1e-6 * period:
        raise BenchFailure(f"{name}: the deck placed its reference at a period of {period * 1e9:.5f} ns, but its "
                           f"counts give {DIVIDE / centre * 1e9:.5f} ns")

    # Closed cycles after each placement
    steps = []
    for target in targets:
        ref_edges, offsets_, decisions = pin_offsets(time_, ref, div, up, corner.vdd, start=target - 0.2e-9)
        keep = ref_edges < target + (CLOSED_CYCLES - 0.5) * period
        ref_edges, offsets_, decisions = ref_edges[keep], offsets_[keep], decisions[keep]
        after = ref_edges + 0.8 * period
        inside = (div_edges > ref_edges[0] - 0.5 * period) & (div_edges < ref_edges[-1] + 0.5 * period)
        steps.append({"offsets": offsets_, "decisions": decisions,
                      "pla": np.interp(after, time_, pla) > half, "plb": np.interp(after, time_, plb) > half,
                      "counts": [count_between(tank_edges, div_edges, edge) for edge in ref_edges],
                      "div_edges": div_edges[inside]})
    count = {"counts_hz": [hz for hz, _ in counts], "counts_at_s": [at for _, at in counts], "centre_hz": centre,
             "half_step_hz": half_step, "count_drift_hz": abs(counts[2][0] - counts[0][0]),
             "reference_hz": 1 / period}
    return count, steps


def count_between(tank_edges, div_edges, reference_edge):
    """Oscillator cycles in the divider period that ends at the divider edge nearest the reference edge."""
    nearest = int(np.argmin(np.abs(div_edges - reference_edge)))
    if nearest == 0:
        return 0
    return measure.divider_count(tank_edges, div_edges[nearest - 1:nearest + 1])[0]


def judge(segment, expected_sign):
    """Cycles with a wrong divider count, a decision of the wrong sign, proportional halves not following it, or
    an offset that moved away from the threshold since the cycle before."""
    bad = 0
    for index in range(CLOSED_CYCLES):
        if index >= len(segment["error"]):
            bad += 1
            continue
        error = segment["error"][index]
        wrong_count = segment["counts"][index] != DIVIDE
        wrong_sign = bool(segment["decisions"][index]) != (error > 0) or np.sign(error) != expected_sign
        wrong_prop = not (segment["pla"][index] == segment["plb"][index] == segment["decisions"][index])
        away = index > 0 and (error - segment["error"][index - 1]) * np.sign(segment["error"][index - 1]) > 0
        bad += bool(wrong_count or wrong_sign or wrong_prop or away)
    return bad


def step_rates(plus_offsets, minus_offsets):
    """Correction rates of the +STEP and the -STEP in ps a cycle, each positive when the offset falls towards
    the threshold."""
    return (-measure.correction_rate(plus_offsets[:CLOSED_CYCLES]),
            measure.correction_rate(minus_offsets[:CLOSED_CYCLES]))


def mismatch_pct(rates, model_rates):
    """Each step's rate against the model's, in percent, and the worse of the two."""
    each = [abs(rate - model) / abs(model) * 100 for rate, model in zip(rates, model_rates)]
    return each, max(each)


def held_centre(parameters, fine):
    """The model's frequency midway between the detector's two held decisions, and its half-step."""
    late, early = (model_fit.frequency(parameters, fine_lines(fine) | PARKED | {"pla": level, "plb": level})
                   for level in (1, 0))
    return 0.5 * (late + early), 0.5 * (late - early)


# BENCH

def model_step(corner, name, parameters, preset, offset, threshold, edge, period):
    folder = corner.folder / name
    _, offsets, _ = model_deck(corner, folder, parameters, preset, offset, CLOSED_CYCLES + 1, 1, threshold, edge,
                               period)
    return offsets


def model_runs(corner, coarse, fine, tail):
    """The fit at the chosen codes, the detector's threshold against the model's divider edge, then the settling
    run and the model's own steps at those codes."""
    parameters, operating, fitted = fit_at(corner, coarse, fine, tail)
    edge = 40e-12
    threshold = model_threshold(corner, parameters, fine, edge)
    # The scan's aim is a few codes off at worst, so the settling run takes its reference from the model
    # at the chosen fine code, half a code up, which the dithered integral can reach.
    target = 0.5 * sum(model_fit.frequency(parameters, fine_lines(code) | PARKED) for code in (fine, fine + 1))
    if not 147e6 <= target / DIVIDE <= 153e6:
        raise BenchFailure(f"the model at fine code {fine} asks for a {target / DIVIDE / 1e6:.3f} MHz reference")
    preset = model_preset(parameters, target)
    # The model's steps start in lock as the transistor run's do, with the reference midway between the
    # frequencies of the two held decisions.
    centre, _ = held_centre(parameters, fine)
    settle, plus, minus = parallel([
        (settling, (corner, parameters, preset, threshold, edge, DIVIDE / target)),
        (model_step, (corner, "model_plus", parameters, (fine, 0), STEP, threshold, edge, DIVIDE / centre)),
        (model_step, (corner, "model_minus", parameters, (fine, 0), -STEP, threshold, edge, DIVIDE / centre)),
    ], workers=3)
    return {"parameters": parameters, "operating": operating, "fit": fitted, "preset": preset, "settling": settle,
            "threshold": threshold, "model_rates": step_rates(plus, minus), "settling_reference": target / DIVIDE}


def transistor_runs(corner, coarse, fine, tail, guess):
    """The detector's threshold beside the deck with the +STEP and then the -STEP. The deck places its steps from
    the table's threshold, and the measured one judges them, so a stale table moves both steps the same way. A
    step that lands within the 10 cycles' correction of the threshold shows up as bad cycles."""
    placed = preset_threshold(corner)
    threshold, (count, steps) = parallel([
        (detector_threshold, (corner, placed)),
        (transistor_run, (corner, "transistors", coarse, fine, tail, placed, DIVIDE / guess, (STEP, -STEP))),
    ], workers=2)
    plus, minus = ({**run, "error": run["offsets"] - threshold} for run in steps)
    return threshold, placed, count, plus, minus


def loop(corner):
    started = time.time()
    tail, coarse, fine, guess = preset_codes(corner)
    (threshold, placed, count, plus, minus), model = parallel([
        (transistor_runs, (corner, coarse, fine, tail, guess)),
        (model_runs, (corner, coarse, fine, tail)),
    ], workers=2)
    parameters, operating, settle = model["parameters"], model["operating"], model["settling"]
    print(f"tail_code = {tail}")
    print(f"coarse_code = {coarse}")
    print(f"fine_code = {fine}")
    print(f"operating_ghz = {operating / 1e9:.6f}")
    print(f"lsb_mhz = {parameters['kf0'] / 1e6:.5f}")
    print(f"low_gear_half_mhz = {min(parameters['k_pla'], parameters['k_plb']) / 1e6:.5f}")
    print(f"fit_residual_khz = {model['fit']['residual_hz'] / 1e3:.2f}")
    print(f"detector_threshold_ps = {threshold * 1e12:.3f}")
    print(f"detector_placed_ps = {placed * 1e12:.3f}")
    print(f"model_detector_threshold_ps = {model['threshold'] * 1e12:.3f}")

    # Counts at A, B and A
    model_centre, model_half = held_centre(parameters, fine)
    print(f"count_a_ghz = {count['counts_hz'][0] / 1e9:.6f}")
    print(f"count_b_ghz = {count['counts_hz'][1] / 1e9:.6f}")
    print(f"count_a_again_ghz = {count['counts_hz'][2] / 1e9:.6f}")
    print(f"count_drift_mhz = {count['count_drift_hz'] / 1e6:.4f}")
    print(f"centre_ghz = {count['centre_hz'] / 1e9:.6f}")
    print(f"half_step_mhz = {count['half_step_hz'] / 1e6:.5f}")
    print(f"model_half_step_mhz = {model_half / 1e6:.5f}")
    print(f"deck_agreement_mhz = {abs(count['centre_hz'] - model_centre) / 1e6:.4f}")
    if count["count_drift_hz"] > 0.1e6:
        raise BenchFailure(f"the first and last counts differ by {count['count_drift_hz'] / 1e6:.3f} MHz")
    if count["half_step_hz"] <= 0:
        raise BenchFailure(f"the late decision's count is not above the early one's: half-step "
                           f"{count['half_step_hz'] / 1e6:.4f} MHz")
    if not 147e6 <= count["reference_hz"] <= 153e6:
        raise BenchFailure(f"the counted reference {count['reference_hz'] / 1e6:.3f} MHz is outside 147 to 153 MHz")
    print(f"reference_mhz = {count['reference_hz'] / 1e6:.4f}")
    print(f"div32_alternation_ps = {period_alternation(plus['div_edges'], minus['div_edges']) * 1e12:.3f}")

    # Settling run
    if settle["reversal_cycles"] is None or settle["reversal_cycles"] > REVERSAL_LIMIT:
        raise BenchFailure(f"the detector did not reverse within {REVERSAL_LIMIT} cycles of the zero crossing")
    if settle["recrossings"] < RECROSSINGS:
        raise BenchFailure(f"the detector reversed {settle['recrossings']} times in the 32 cycles after the crossing")
    print(f"settle_reference_mhz = {model['settling_reference'] / 1e6:.4f}")
    print(f"settle_start_ps = {settle['start_ps']:.3f}")
    print(f"settle_threshold_ps = {settle['threshold_ps']:.3f}")
    print(f"settle_cycles = {settle['crossing']}")
    print(f"recrossings = {settle['recrossings']}")
    print(f"error_sign_changes = {settle['error_sign_changes']}")
    print(f"wander_ps = {settle['wander_ps']:.3f}")

    # Steps on transistors against the model
    bad = judge(plus, 1) + judge(minus, -1)
    rates = step_rates(plus["offsets"], minus["offsets"])
    model_rates = model["model_rates"]
    each, worst = mismatch_pct(rates, model_rates)
    print(f"start_plus_ps = {plus['error'][0] * 1e12:.3f}")
    print(f"start_minus_ps = {minus['error'][0] * 1e12:.3f}")
    print(f"bad_cycles = {bad}")
    print(f"rate_plus_ps = {rates[0]:.4f}")
    print(f"rate_minus_ps = {rates[1]:.4f}")
    print(f"model_rate_plus_ps = {model_rates[0]:.4f}")
    print(f"model_rate_minus_ps = {model_rates[1]:.4f}")
    print(f"start_offset_rate_ps = {0.5 * (rates[0] - rates[1]):.4f}")
    print(f"model_start_offset_rate_ps = {0.5 * (model_rates[0] - model_rates[1]):.4f}")
    print(f"step_mismatch_plus_pct = {each[0]:.2f}")
    print(f"step_mismatch_minus_pct = {each[1]:.2f}")
    print(f"step_mismatch_pct = {worst:.2f}")

    record = {"corner": corner.name, "tail": tail, "coarse": coarse, "fine": fine, "fit": model["fit"],
              "parameters": parameters, "threshold_s": threshold, "settling": settle, "preset": model["preset"],
              "counts_hz": count["counts_hz"], "counts_at_s": count["counts_at_s"],
              "plus_ps": (plus["error"] * 1e12).tolist(), "minus_ps": (minus["error"] * 1e12).tolist(),
              "plus_decisions": plus["decisions"].astype(int).tolist(),
              "minus_decisions": minus["decisions"].astype(int).tolist(),
              "counts": [plus["counts"], minus["counts"]]}
    (corner.folder / "loop.json").write_text(json.dumps(record, indent=1))
    print(f"run_minutes = {(time.time() - started) / 60:.2f}")
