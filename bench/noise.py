import json
import math

import numpy as np

import measure
from decks import DIVIDE, F_LO, F_REF, BenchFailure, deck_head, ngspice, step, tail_lines
from loop import LSB_GUESS, find_code
from tank import scheduled_run, tank_instances

BOLTZMANN = 1.380649e-23

# IMPULSE SENSITIVITY
ISF_LEAD = 18e-9                  # the frequency still drifts by a few MHz at 12 ns at slow
ISF_KICKS = 24
ISF_SPACING = 3.618               # cycles between kicks; the fraction spreads the kicks over the cycle
ISF_CURRENT = 2.5e-3              # 8 ps flat plus 2 ps edges gives 20 fC, about 2% of the tank charge
ISF_CHARGE = ISF_CURRENT * 8e-12
ISF_SKIP = 1.0                    # cycles after a kick left out of the fit while the amplitude recovers
ISF_HARMONICS = 3
DRIFT_ORDER = 4

# DEVICE NOISE
PHASES = 12                       # bias points over one settled cycle

# DETECTOR, stated estimate
DETECTOR_GM = 5e-3                # input pair transconductance near the decision point
DETECTOR_GAMMA = 1.5              # short-channel excess noise factor
DETECTOR_APERTURE = 15e-12        # integration window of the sense amplifier (bbpd aperture trim)
DETECTOR_SLOPE = 40e-3 / 1e-12    # sample-node slope at the threshold, V/s, buf_8 edge of about 25 ps

# REFERENCE, typed in from the specification
REFERENCE_PROFILE = ((1e3, -105.0), (10e3, -125.0), (177.8e3, -150.0), (1e9, -150.0))
REFERENCE_SEED = 11

# LOOP, linearised low gear
LOOP_BANDWIDTH = 10e6
PROPORTIONAL_UNIT = 0.25e6
SIGMA_DELTA_RATE = F_REF / 2
BAND = (10e3, 40e6)


# TANK WITH CHARGE KICKS

def kick_source(times):
    points = ["0 0"]
    for time in times:
        points += [f"{time - 5e-12:.6e} 0", f"{time - 3e-12:.6e} {ISF_CURRENT:.4g}", f"{time + 3e-12:.6e} {ISF_CURRENT:.4g}",
                   f"{time + 5e-12:.6e} 0"]
    return f"iisf tankn tankp pwl({' '.join(points)})"


# IMPULSE SENSITIVITY FUNCTION

def kick_times(period):
    return [ISF_LEAD + index * ISF_SPACING * period for index in range(ISF_KICKS)]


def phase_steps(time, difference, kicks):
    """Phase of every kick in the cycle (0 at the rising zero crossing of the differential tank voltage) and
    the phase step it left, in radians (positive: advanced). A polynomial takes the slow frequency drift, and
    one step a kick is fitted to every zero crossing outside the recovery after each kick."""
    rises = measure.crossings(time, difference, 0.0, "rise")
    falls = measure.crossings(time, difference, 0.0, "fall")
    period = float(np.median(np.diff(rises[rises > kicks[0] - 10e-9])))
    begin = kicks[0] - 8 * period
    crossings = np.sort(np.r_[rises, falls])
    falling = np.isin(crossings, falls).astype(float)
    count = np.arange(crossings.size, dtype=float)
    keep = crossings >= begin
    for kick in kicks:
        keep &= ~((crossings > kick - 6e-12) & (crossings < kick + ISF_SKIP * period))
    crossings, falling, count = crossings[keep], falling[keep], count[keep]
    if crossings.size < 2 * len(kicks) + DRIFT_ORDER + 8:
        raise BenchFailure(f"{crossings.size} zero crossings are too few for {len(kicks)} kicks")
    # Crossing times against their own count: the polynomial holds the period and its slow drift.
    scaled = (count - count[0]) / (count[-1] - count[0])
    columns = [scaled ** power for power in range(DRIFT_ORDER + 1)] + [falling]
    columns += [(crossings > kick).astype(float) for kick in kicks]
    matrix = np.array(columns).T
    solution, *_ = np.linalg.lstsq(matrix, crossings, rcond=None)
    residual = crossings - matrix @ solution
    shifts = solution[-len(kicks):]
    steps = -2 * math.pi * shifts / period
    phases = []
    for kick in kicks:
        before = rises[rises < kick - 6e-12]
        phases.append(2 * math.pi * ((kick - before[-1]) / period % 1.0))
    return np.array(phases), steps, period, float(np.sqrt(np.mean(residual ** 2)))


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


def bias_points(time, positive, negative, end, period):
    """Tank voltages at PHASES points of the last whole cycle that ends before end."""
    difference = positive - negative
    rises = measure.crossings(time, difference, 0.0, "rise")
    start = rises[rises < end - period][-1]
    moments = start + np.arange(PHASES) / PHASES * period
    return (2 * math.pi * np.arange(PHASES) / PHASES, np.interp(moments, time, positive),
            np.interp(moments, time, negative))


# DEVICE NOISE AT THE CYCLE'S BIAS POINTS

def tank_noise(corner, folder, codes, tail, positive, negative, frequency):
    """Differential short-circuit noise current (A^2/Hz) into the tank at each bias point, at the carrier. The
    tank nodes are held by test sources at the cycle's voltages and every other node finds its own operating
    point. The deck runs without KLU, which breaks .noise."""
    lines = deck_head(corner, "* tank noise current at the cycle's bias points", klu=False) + [".option noopiter"]
    lines += tank_instances()
    lines += [f"v{name} {name} 0 {corner.vdd * level:.4f}" for name, level in (step(*codes) | tail_lines(tail) | {"amp_en": 0}).items()]
    lines += [
        f"vhp tankp 0 dc {positive[0]:.5f}",
        f"vhn tankn 0 dc {negative[0]:.5f}",
        "bprobe probe 0 v=0.5*(i(vhp)-i(vhn))",
        "vnin nin 0 dc 0 ac 1",
        "rnin nin 0 1k",
        ".control",
    ]
    for index, (high, low) in enumerate(zip(positive, negative)):
        lines += [
            f"alter vhp dc = {high:.5f}",
            f"alter vhn dc = {low:.5f}",
            f"noise v(probe) vnin lin 2 {frequency:.6e} {frequency * 1.001:.6e}",
            "setplot previous",
            f"wrdata noise{index}.txt onoise_spectrum",
            "destroy all",
        ]
    lines += [".endc", ".end"]
    for old in folder.glob("noise*.txt"):
        old.unlink()
    ngspice(corner, folder, "\n".join(lines) + "\n")
    densities = []
    for index in range(len(positive)):
        _, spectrum = measure.read_wrdata(folder / f"noise{index}.txt", 1)
        densities.append(float(spectrum[0]) ** 2)
    return np.array(densities)


# OTHER SOURCES

def detector_noise(temperature):
    """Input-referred time noise of the sense amplifier, a stated estimate from its input pair's channel noise
    over its integration window, divided by the slope of the sample node at the threshold."""
    kelvin = temperature + 273.15
    density = 2 * 4 * BOLTZMANN * kelvin * DETECTOR_GAMMA / DETECTOR_GM
    volts = math.sqrt(density / (2 * DETECTOR_APERTURE))
    return volts / DETECTOR_SLOPE, volts


def reference_profile():
    offsets, levels = zip(*REFERENCE_PROFILE)
    return list(offsets), list(levels)


def reference_phase_sequence(count, seed=REFERENCE_SEED, rate=F_REF):
    """Time error of the reference edges (s), one a cycle, whose spectrum follows the reference profile. The same
    seed gives the same sequence, so it can stand in a PWL source."""
    offsets, levels = reference_profile()
    frequency = np.fft.rfftfreq(count, 1 / rate)
    inside = frequency > 0
    shape = np.zeros_like(frequency)
    level = np.interp(np.log10(np.clip(frequency[inside], offsets[0], offsets[-1])), np.log10(offsets), levels)
    # Phase density 2 L(f) in rad^2/Hz, in time at the reference carrier.
    shape[inside] = np.sqrt(2 * 10 ** (level / 10)) / (2 * math.pi * rate)
    generator = np.random.default_rng(seed)
    spectrum = (generator.normal(size=frequency.size) + 1j * generator.normal(size=frequency.size)) * shape
    return np.fft.irfft(spectrum * math.sqrt(rate * count / 4), count)


def sigma_delta_phase(offsets, lsb):
    """Single-sided phase noise (rad^2/Hz at the LO) of a first-order modulator on the fine code, before the loop."""
    offsets = np.asarray(offsets, dtype=float)
    shaped = (lsb ** 2 / 12) * (2 / SIGMA_DELTA_RATE) * (2 * np.sin(math.pi * offsets / SIGMA_DELTA_RATE)) ** 2
    return shaped / offsets ** 2


# BUDGET

def budget(sources, offsets=None):
    """Single-sided phase noise L(f) in dBc/Hz of each source at the LO, shaped by a first-order linearised
    low-gear loop of LOOP_BANDWIDTH, and the jitter estimate of each between BAND."""
    offsets = np.logspace(3, 8.5, 221) if offsets is None else np.asarray(offsets, dtype=float)
    ratio = (offsets / LOOP_BANDWIDTH) ** 2
    low_pass, high_pass = 1 / (1 + ratio), ratio / (1 + ratio)
    oscillator = sources["vco_white_fm_hz2_per_hz"] / offsets ** 2
    reference_offsets, reference_levels = reference_profile()
    reference = 2 * 10 ** (np.interp(np.log10(offsets), np.log10(reference_offsets), reference_levels) / 10)
    detector = 2 * sources["detector_noise_s"] ** 2 / F_REF * (2 * math.pi * F_LO) ** 2
    curves = {
        "oscillator, free": oscillator,
        "oscillator in the loop": oscillator * high_pass,
        "reference": reference * DIVIDE ** 2 * low_pass,
        "detector": detector * low_pass,
        "sigma-delta": sigma_delta_phase(offsets, sources["fine_lsb_hz"]) * high_pass,
    }
    curves["total"] = sum(curves[name] for name in ("oscillator in the loop", "reference", "detector", "sigma-delta"))
    levels = {name: 10 * np.log10(curve / 2) for name, curve in curves.items()}
    jitter = {name: measure.jitter_from_phase_noise(offsets, level, F_LO, *BAND) for name, level in levels.items()}
    return offsets, levels, jitter


def noise_sources(corner, folder, tail=None, codes=None, lsb_hz=None):
    """Noise sources of the loop at the corner, for the model's noisy run. Plain dict, SI units:

    vco_white_fm_hz2_per_hz  single-sided frequency-noise density of the free oscillator (Hz^2/Hz), white FM,
                             from .noise of the tank's devices at PHASES bias points of the settled cycle,
                             weighted by the impulse sensitivity measured with charge kicks; L(f) is this over
                             2 f^2. Seeded trrandom on the oscillator frequency with sample time dt needs a
                             standard deviation of sqrt(value / (2 dt)) Hz.
    vco_flicker_corner_hz    None: the flicker corner is not estimated yet
    vco_phase_noise_1mhz_dbc L(1 MHz) of the free oscillator (dBc/Hz)
    isf_*                    the kicks: phases (rad), sensitivity (rad/C), its rms and mean, kick charge (C)
    tank_noise_a2_per_hz     differential noise current at the bias points (A^2/Hz), phases in bias_phases_rad
    oscillator_hz, codes     the tank deck's own frequency and its (coarse, fine) codes
    detector_noise_s         input-referred detector noise (s rms), a stated estimate from device noise
    reference_offsets_hz, reference_dbc_per_hz, reference_seed, reference_step_s
                             the reference profile typed in from the specification (-125 dBc/Hz at 10 kHz,
                             1/f^2 to a -150 dBc/Hz floor) and the arguments of reference_phase_sequence
    fine_lsb_hz, sigma_delta_rate_hz  the fine LSB (given, or the architecture's 0.14 MHz) and the modulator rate
    decks                    the decks that made the figures, with their folders
    """
    folder.mkdir(parents=True, exist_ok=True)
    if codes is None:
        coarse, fine, scan, _, search = find_code(corner)
        reads = list(scan.values())
        tail = search["code"]
    elif tail is None:
        raise ValueError("given codes need their tail code")
    else:
        (coarse, fine), reads = codes, []

    # Kicks placed from the scan's frequency at the chosen code; their phases are read back from the run.
    guess = 1 / F_LO
    kicks = kick_times(guess)
    stop = kicks[-1] + (ISF_SPACING + 2) * guess
    time, positive, negative = scheduled_run(corner, folder / "isf", [(0.0, step(coarse, fine))], stop, tail,
                                             extra=[kick_source(kicks)], written=("v(tankp)", "v(tankn)"))
    phases, steps, period, residual = phase_steps(time, positive - negative, kicks)
    sensitivity = steps / ISF_CHARGE
    coefficients = fourier_fit(phases, sensitivity)
    fitted_rms = float(np.sqrt(np.mean((sensitivity - fourier_value(coefficients, phases)) ** 2)))

    # Bias points from the last settled cycle before the first kick
    bias_phases, high, low = bias_points(time, positive, negative, kicks[0], period)
    currents = tank_noise(corner, folder / "tank_noise", (coarse, fine), tail, high, low, 1 / period)
    weights = fourier_value(coefficients, bias_phases) ** 2
    phase_diffusion = float(np.mean(weights * currents))
    white_fm = phase_diffusion / (2 * math.pi) ** 2

    detector, detector_volts = detector_noise(corner.temp)
    reference_offsets, reference_levels = reference_profile()
    return {
        "corner": corner.name,
        "codes": [int(coarse), int(fine)],
        "scan_hz": [float(read) for read in reads],
        "oscillator_hz": 1 / period,
        "vco_white_fm_hz2_per_hz": white_fm,
        "vco_flicker_corner_hz": None,
        "vco_phase_noise_1mhz_dbc": 10 * math.log10(white_fm / (2 * 1e6 ** 2)),
        "isf_phases_rad": phases.tolist(),
        "isf_rad_per_c": sensitivity.tolist(),
        "isf_fourier": coefficients.tolist(),
        "isf_rms_rad_per_c": float(np.sqrt(np.mean(fourier_value(coefficients, np.linspace(0, 2 * math.pi, 256,
                                                                                          endpoint=False)) ** 2))),
        "isf_mean_rad_per_c": float(coefficients[0]),
        "isf_fit_error_rad_per_c": fitted_rms,
        "isf_crossing_residual_s": residual,
        "isf_charge_c": ISF_CHARGE,
        "bias_phases_rad": bias_phases.tolist(),
        "tank_noise_a2_per_hz": currents.tolist(),
        "detector_noise_s": detector,
        "detector_noise_v": detector_volts,
        "reference_offsets_hz": reference_offsets,
        "reference_dbc_per_hz": reference_levels,
        "reference_seed": REFERENCE_SEED,
        "reference_step_s": 1 / F_REF,
        "fine_lsb_hz": LSB_GUESS if lsb_hz is None else float(lsb_hz),
        "sigma_delta_rate_hz": SIGMA_DELTA_RATE,
        "decks": {"scan": str(corner.folder / "scan") if codes is None else None, "isf": str(folder / "isf"),
                  "tank_noise": str(folder / "tank_noise")},
    }


# BENCH

def noise(corner):
    folder = corner.folder / "noise"
    sources = noise_sources(corner, folder)
    offsets, levels, jitter = budget(sources)
    print("# estimates from device noise and simulated sensitivities, schematic tank, linearised low-gear loop")
    print(f"coarse_code = {sources['codes'][0]}")
    print(f"fine_code = {sources['codes'][1]}")
    print(f"isf_oscillator_ghz = {sources['oscillator_hz'] / 1e9:.5f}")
    print(f"isf_rms_rad_per_pc = {sources['isf_rms_rad_per_c'] * 1e-12:.4f}")
    print(f"isf_mean_rad_per_pc = {sources['isf_mean_rad_per_c'] * 1e-12:.4f}")
    print(f"isf_fit_error_rad_per_pc = {sources['isf_fit_error_rad_per_c'] * 1e-12:.4f}")
    print(f"vco_white_fm_hz2_per_hz = {sources['vco_white_fm_hz2_per_hz']:.4g}")
    print(f"vco_phase_noise_1mhz_dbc = {sources['vco_phase_noise_1mhz_dbc']:.2f}")
    print(f"detector_noise_fs = {sources['detector_noise_s'] * 1e15:.2f}")
    for name, value in jitter.items():
        key = name.replace(",", "").replace("-", "_").replace(" ", "_")
        print(f"jitter_estimate_{key}_ps = {value * 1e12:.4f}")
    print(f"jitter_estimate_ps = {jitter['total'] * 1e12:.4f}")
    record = dict(sources, offsets_hz=offsets.tolist(), levels_dbc={name: level.tolist() for name, level in levels.items()},
                  jitter_s=jitter, loop_bandwidth_hz=LOOP_BANDWIDTH)
    (corner.folder / "noise.json").write_text(json.dumps(record, indent=1))
