import json

import numpy as np

import measure
from decks import BenchFailure, parallel, step
from tank import ac_impedances, scheduled_run

# AC SWEEP
AC_START = 3.6e9
AC_STOP = 6.0e9
AC_POINTS = 121                   # 20 MHz apart, where linear interpolation of the susceptance errs by about 10 kHz

# TRANSIENT READS
SMOOTHING = 4                     # cycles in each frequency run
TOLERANCE = 0.1e6                 # settled when the frequency stays this close to the window's mean
HOLD = 3e-9                       # within the tolerance for this long before the window opens
WINDOW = 3e-9
MINIMUM_RUNS = 6                  # in a read window
KICK = 4e-3                       # starts the tank near half its amplitude, 8 ns sooner at slow than 1 mA
AGREEMENT = 0.1                   # largest AC and transient disagreement, as a share of the local coarse step

# Each deck holds its first code from the operating point. A segment is (coarse, fine, length), and every segment
# is read over its last WINDOW after its own restore. The step 4k+3 to 4k+4 turns both binary cells off.
# The swing settles within about 12 ns of the kick, and the off units' floating nodes at coarse 0 within about
# 30 ns at slow. Each later segment is its slowest restore over the three corners (CI run of 9e92597) with the
# read's hold and window and 5 ns to spare.
# The high deck starts at fine 255 and reads fine 0 last, because at fast a step from fine 0 to 255 at coarse 0
# once stopped the transient on a time step too small at the fine bank's control node.
DECKS = {
    "tuning_high": [(0, 255, 40e-9), (3, 255, 21e-9), (4, 255, 26e-9), (0, 0, 22e-9)],
    "tuning_low": [(59, 0, 34e-9), (60, 0, 25e-9), (63, 0, 27e-9), (63, 255, 16e-9)],
}
WORST_STEPS = [((3, 255), (4, 255)), ((59, 0), (60, 0))]


# RESONANCE

def resonance(frequency, impedance):
    """Frequency where the susceptance across the tank, Im(1/Z), crosses zero upwards. The real part is negative
    while the pair is biased at its operating point, so the phase of Z sits near 180 degrees, not 0, there."""
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != impedance.shape or frequency.size < 3:
        raise ValueError("a sweep needs at least three points with one impedance each")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(impedance))):
        raise ValueError("the sweep holds NaN or infinity")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("the sweep's frequency is not strictly increasing")
    if np.any(impedance == 0):
        raise ValueError("the sweep holds a zero impedance")
    susceptance = (1 / impedance).imag
    upward = np.nonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0]
    if upward.size != 1:
        raise ValueError(f"{upward.size} upward zero crossings of the susceptance in the sweep, expected one")
    index = upward[0]
    low, high = susceptance[index], susceptance[index + 1]
    return float(frequency[index] - low * (frequency[index + 1] - frequency[index]) / (high - low))


# CYCLE FREQUENCY AND RESTORE

def cycle_frequency(time, signal, cycles=SMOOTHING):
    """Frequency over every run of the given number of cycles between rising zero crossings, with each run's
    first and last crossing."""
    edges = measure.crossings(time, signal, 0.0, "rise")
    if cycles < 1 or edges.size < cycles + 1:
        raise ValueError(f"{edges.size} rising crossings, at least {cycles + 1} needed")
    return edges[:-cycles], edges[cycles:], cycles / (edges[cycles:] - edges[:-cycles])


def settled_read(starts, stops, frequencies, change, end, window=WINDOW, tolerance=TOLERANCE, hold=HOLD):
    """Mean frequency of the runs wholly inside the last window before end, and the restore time: from change
    until the middle of the first run after which every run up to end stays within tolerance of that mean. The
    restore must end at least hold before the window opens."""
    starts, stops, frequencies = (np.asarray(values, dtype=float) for values in (starts, stops, frequencies))
    if starts.ndim != 1 or not starts.shape == stops.shape == frequencies.shape:
        raise ValueError("run starts, stops and frequencies must be one-dimensional and of one length")
    if not all(np.all(np.isfinite(values)) for values in (starts, stops, frequencies)):
        raise ValueError("the runs hold NaN or infinity")
    if np.any(stops <= starts):
        raise ValueError("a run stops before it starts")
    if not change < end - window - hold:
        raise ValueError("the window and the hold must open after the change")
    inside = (starts >= end - window) & (stops <= end)
    if np.count_nonzero(inside) < MINIMUM_RUNS:
        raise ValueError(f"{np.count_nonzero(inside)} frequency runs in the window, at least {MINIMUM_RUNS} needed")
    settled = float(np.mean(frequencies[inside]))
    after = (starts >= change) & (stops <= end)
    middles = 0.5 * (starts[after] + stops[after])
    outside = np.nonzero(np.abs(frequencies[after] - settled) > tolerance)[0]
    first = outside[-1] + 1 if outside.size else 0
    restore = float(middles[first] - change) if first < middles.size else end - change
    if change + restore > end - window - hold:
        raise ValueError(f"not settled: the frequency is more than {tolerance / 1e6:.2g} MHz from the window's mean "
                         f"{restore * 1e9:.1f} ns after the change, less than {hold * 1e9:.1f} ns before the window")
    return settled, restore


# STEPS AND SPAN

def coarse_steps(frequencies):
    """Fall in frequency from each coarse code to the next; every step must be a fall."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or frequencies.size < 2 or not np.all(np.isfinite(frequencies)):
        raise ValueError("coarse frequencies must be a finite vector of at least two codes")
    steps = frequencies[:-1] - frequencies[1:]
    if np.any(steps <= 0):
        code = int(np.nonzero(steps <= 0)[0][0])
        raise ValueError(f"the frequency does not fall from coarse code {code} to {code + 1}")
    return steps


def local_steps(steps):
    """The larger of the two steps beside each code (the one step at either end)."""
    steps = np.asarray(steps, dtype=float)
    return np.maximum(np.r_[steps[:1], steps], np.r_[steps, steps[-1:]])


def fine_span(low, high):
    """Each code's fine range in units of its local coarse step, the larger at either fine end."""
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    if low.shape != high.shape:
        raise ValueError("the two fine ends differ in length")
    ranges = high - low
    if np.any(ranges <= 0):
        raise ValueError(f"the fine range is not positive at coarse code {int(np.nonzero(ranges <= 0)[0][0])}")
    local = np.maximum(local_steps(coarse_steps(low)), local_steps(coarse_steps(high)))
    return ranges / local, ranges, local


# CALIBRATION

def off_units(coarse):
    """Thermometer and binary units that are off at each coarse code."""
    coarse = np.asarray(coarse, dtype=int)
    return 4 * (15 - (coarse >> 2)), 3 - (coarse & 3)


def calibrate(ac, reads):
    """Move the AC frequencies onto the transient reads. In 1/f^2, which follows the tank capacitance, an offset
    and one term a unit off in the thermometer and in the binary cells are fitted by least squares. The off cells'
    floating nodes sit near ground at the operating point but are pumped up in oscillation, so an off unit holds
    less capacitance there, and the binary cells' fixed parasitics do not scale with their units.
    ac maps (coarse, fine) to the AC frequency of every code, reads the transient codes to their frequency.
    The fine bank's varactors swing less capacitance in oscillation than at the operating point, so a fourth term
    scales with the fine code.
    Returns the calibrated table and the four terms (1/GHz^2, then 1/GHz^2 an off unit, then 1/GHz^2 over the
    whole fine range)."""
    codes = list(reads)
    missing = [code for code in codes if code not in ac]
    if missing:
        raise ValueError(f"transient codes {missing} have no AC frequency")
    values = np.array([[ac[code], reads[code]] for code in codes], dtype=float).reshape(-1, 2) / 1e9
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("AC and transient frequencies must be finite and positive")
    design = np.c_[np.ones(len(codes)), *off_units([code[0] for code in codes]), [code[1] / 255 for code in codes]]
    if len(codes) <= 4 or np.linalg.matrix_rank(design) < 4:
        raise ValueError("the transient reads must be more than four and vary the thermometer units, the binary "
                         "units and the fine code apart")
    terms = np.linalg.lstsq(design, values[:, 1] ** -2 - values[:, 0] ** -2, rcond=None)[0]
    table = {}
    for code, frequency in ac.items():
        thermometer, binary = off_units(code[0])
        inverse = (frequency / 1e9) ** -2 + terms[0] + terms[1] * thermometer + terms[2] * binary
        inverse += terms[3] * code[1] / 255
        if not inverse > 0:
            raise ValueError(f"the calibration leaves no frequency at code {code}")
        table[code] = float(inverse ** -0.5 * 1e9)
    return table, terms


def disagreement(calibrated, reads, pairs, local):
    """Largest difference between the transient and the calibrated AC change over each pair of transient codes,
    as a share of the local coarse step at the pair's second code (local maps a coarse code to its step). A pair
    that spans several coarse codes is judged a code, on its mean."""
    worst = 0.0
    for first, second in pairs:
        for code in (first, second):
            if code not in reads or code not in calibrated:
                raise ValueError(f"code {code} has no transient read or no calibrated frequency")
        transient = reads[first] - reads[second]
        predicted = calibrated[first] - calibrated[second]
        codes = max(1, abs(second[0] - first[0]))
        worst = max(worst, abs(transient - predicted) / codes / local[second[0]])
    return worst


# BENCH

def transient_reads(corner, name, segments, tail):
    """Settled frequency and restore time of every segment of one scheduled deck."""
    schedule, begin = [], 0.0
    for coarse, fine, length in segments:
        schedule.append((begin, step(coarse, fine)))
        begin += length
    time, difference = scheduled_run(corner, name, schedule, begin, tail, KICK)
    try:
        runs = cycle_frequency(time, difference)
    except ValueError as error:
        raise BenchFailure(f"{name}: {error}") from None
    found, begin = {}, 0.0
    for coarse, fine, length in segments:
        try:
            found[(coarse, fine)] = settled_read(*runs, begin, begin + length)
        except ValueError as error:
            raise BenchFailure(f"{name}, coarse {coarse} fine {fine}: {error}") from None
        begin += length
    return found


def ac_table(corner, name, codes, tail):
    sweeps = ac_impedances(corner, name, [step(*code) for code in codes], tail, AC_START, AC_STOP, AC_POINTS)
    table = {}
    for code, sweep in zip(codes, sweeps):
        try:
            table[code] = resonance(*sweep)
        except ValueError as error:
            raise BenchFailure(f"{name}, coarse {code[0]} fine {code[1]}: {error}") from None
    return table


def tuning(corner, tail):
    codes = [(coarse, fine) for fine in (0, 255) for coarse in range(64)]
    jobs = [(transient_reads, (corner, name, segments, tail)) for name, segments in DECKS.items()]
    jobs.insert(1, (ac_table, (corner, "tuning_ac", codes, tail)))
    results = parallel(jobs)
    ac = results[1]
    found = results[0] | results[2]
    reads = {code: value[0] for code, value in found.items()}
    restore = max(found[second][1] for _, second in WORST_STEPS)

    # Direction and calibration
    if min(ac, key=ac.get) != (63, 0) or max(ac, key=ac.get) != (0, 255):
        raise BenchFailure(f"the AC sweep puts the band's ends at {min(ac, key=ac.get)} and {max(ac, key=ac.get)}, "
                           "not at coarse 63 fine 0 and coarse 0 fine 255")
    try:
        calibrated, terms = calibrate(ac, reads)
        low = np.array([calibrated[(coarse, 0)] for coarse in range(64)])
        high = np.array([calibrated[(coarse, 255)] for coarse in range(64)])
        span, ranges, local = fine_span(low, high)
        pairs = WORST_STEPS + [((0, 255), (3, 255)), ((60, 0), (63, 0)), ((0, 255), (0, 0)), ((63, 255), (63, 0))]
        share = disagreement(calibrated, reads, pairs, local)
    except ValueError as error:
        raise BenchFailure(str(error)) from None
    steps = np.r_[coarse_steps(low), coarse_steps(high)]

    record = {
        "corner": corner.name,
        "tail_code": tail,
        "ac_hz": {f"{coarse},{fine}": value for (coarse, fine), value in ac.items()},
        "transient_hz": {f"{coarse},{fine}": value for (coarse, fine), value in reads.items()},
        "restore_ns": {f"{coarse},{fine}": value[1] * 1e9 for (coarse, fine), value in found.items()},
        "calibration_per_ghz2": {"offset": terms[0], "thermometer_unit": terms[1], "binary_unit": terms[2],
                                 "fine_range": terms[3]},
        "fine0_hz": low.tolist(),
        "fine255_hz": high.tolist(),
        "fine_span_steps": span.tolist(),
        "disagreement_share": share,
    }
    (corner.folder / "tuning.json").write_text(json.dumps(record, indent=1))

    print(f"low_ghz = {min(reads.values()) / 1e9:.5f}")
    print(f"high_ghz = {max(reads.values()) / 1e9:.5f}")
    print(f"fine_span_steps = {span.min():.4f}")
    print(f"coarse_step_min_mhz = {steps.min() / 1e6:.4f}")
    print(f"coarse_step_max_mhz = {steps.max() / 1e6:.4f}")
    print(f"fine_range_min_mhz = {ranges.min() / 1e6:.4f}")
    print(f"restore_ns = {restore * 1e9:.2f}")
    print(f"ac_disagreement_share = {share:.4f}")
    if share > AGREEMENT:
        raise BenchFailure(f"the calibrated AC sweep and the transient differ by {share:.3f} of the local coarse step "
                           f"at a transient read, more than {AGREEMENT}")
