import math
import re
import time as clock

import numpy as np

import cosim
import measure
from decks import DIVIDE, EDGE, ROOT, BenchFailure, log_errors, ngspice

CODES = 64
FIT_COARSE = 32                   # the START codes, where the halves, the tail step and the swing are read
FIT_FINE = 128
PARKED_HALVES = ("pla", "paa")    # the halves that an unselected unit holds on
REFERENCE_EDGE = 20e-12           # 0 to vdd
SOURCE_OHMS = 100
SPI_PERIOD = 50e-9                # 20 MHz
SPI_GAP = 200e-9                  # between frames, well over the four logic cycles a write needs
WRITES_FROM = 0.2e-6              # after enable
POINTS_PER_CYCLE = 4
NOISE_SAMPLES_PER_CYCLE = 2
LOCK_LIMIT = 100e-6               # a cold lock that takes longer fails the run
RELOCK_LIMIT = 10e-6
CONTROL_WORD = 0b101              # window_enable with the 512-cycle count window
MARGIN_LSB = 16

STATES = ("RESET", "BIAS", "START", "SEARCH", "ACQUIRE", "MIDDLE", "LOCKED", "STANDBY", "WAKE", "ERROR")

REGISTER = {"control": 0x03, "nominal_step": 0x07, "temperature": 0x09, "t1": 0x0A, "t2": 0x0B,
            "low_t1": 0x0C, "high_t1": 0x0D, "low_t2": 0x0E, "high_t2": 0x0F, "margin": 0x10}


# TABLES

def model_table(tuning, oscillator, measured):
    """The model's parameters at the corner from the bench's tuning record, its oscillator record and the reads
    of this bench (halves, tail step, swing ratio, detector and divider figures, all SI)."""
    try:
        low = np.array(tuning["fine0_hz"], dtype=float)
        high = np.array(tuning["fine255_hz"], dtype=float)
        tail = int(tuning["tail_code"])
        corner_temperature = float(measured["temperature"])
        here = oscillator["temperatures"][oscillator_key(oscillator, corner_temperature)]
        swing = float(here["swing_v"])
        drift = float(oscillator["drift_hz_per_c"])
    except (KeyError, TypeError, ValueError) as error:
        raise BenchFailure(f"the model's records lack a field: {error}") from None
    if low.size != CODES or high.size != CODES or not np.all(high > low):
        raise BenchFailure("the tuning record does not hold a positive fine range at all 64 codes")
    if int(here["code"]) != tail:
        raise BenchFailure(f"the tuning ran at tail code {tail}, the search chose {here['code']}")
    ranges = high - low
    fit_range = float(ranges[FIT_COARSE])
    scale = ranges / fit_range
    halves = measured["halves_hz"]
    parked = sum(halves[name] for name in PARKED_HALVES)
    parameters = {"tables": 1, "temp_input": 1, "fr_fit": fit_range, "tc": drift, "t_fit": corner_temperature,
                  "k_tail": float(measured["tail_step_hz"]), "tail_fit": tail,
                  "swing_fit": swing, "swing_ratio": float(measured["swing_ratio"]),
                  "swing_tc": float(measured["swing_tc"]),
                  "flip": float(measured["flip_s"]), "hysteresis": float(measured["hysteresis_s"]),
                  "div64_delay": float(measured["div64_delay_s"]), "restart": float(measured["restart_cycles"])}
    for code in range(CODES):
        # The tuning decks hold the halves parked, so the table stands for fine 0 with them on
        parameters[f"fc{code}"] = float(low[code] - parked * scale[code])
        parameters[f"fr{code}"] = float(ranges[code])
    for bit in range(8):
        parameters[f"kf{bit}"] = fit_range * (1 << bit) / 255
    for name, value in halves.items():
        parameters[f"k_{name}"] = float(value)
    return parameters


def oscillator_key(oscillator, temperature):
    for key in oscillator["temperatures"]:
        if abs(float(key) - temperature) < 1e-6:
            return key
    raise KeyError(f"no oscillator read at {temperature} C")


def frequency(parameters, coarse, fine, halves=None, tail=None, temperature=None):
    """The model's oscillator frequency at whole codes, halves parked unless given (name: 0 or 1)."""
    halves = {"pla": 1, "plb": 0, "paa": 1, "pab": 0} if halves is None else halves
    scale = parameters[f"fr{coarse}"] / parameters["fr_fit"]
    total = parameters[f"fc{coarse}"] + scale * (parameters["fr_fit"] * fine / 255
                                                 + sum(parameters[f"k_{name}"] * level for name, level in halves.items()))
    if tail is not None:
        total += parameters["k_tail"] * (tail - parameters["tail_fit"])
    if temperature is not None:
        total += parameters["tc"] * (temperature - parameters["t_fit"])
    return total


def code_for(parameters, target, temperature):
    """The (coarse, fine) code nearest the target oscillator frequency at a temperature, on the coarse code whose
    fine range holds it closest to its middle."""
    best = None
    for coarse in range(CODES):
        bottom = frequency(parameters, coarse, 0, temperature=temperature)
        lsb = parameters[f"fr{coarse}"] / 255
        fine = (target - bottom) / lsb
        if 0 <= fine <= 255 and (best is None or abs(fine - 127.5) < abs(best[1] - 127.5)):
            best = (coarse, fine)
    if best is None:
        raise BenchFailure(f"no code reaches {target / 1e9:.5f} GHz at {temperature} C")
    return best[0], int(round(best[1]))


def nominal_step(parameters):
    """Mean coarse step in fine LSB across the band."""
    steps = [(frequency(parameters, code, 128) - frequency(parameters, code + 1, 128)) / (parameters[f"fr{code}"] / 255)
             for code in range(CODES - 1)]
    return int(round(float(np.mean(steps))))


def register_writes(parameters, temperature, away, margin=MARGIN_LSB, low_hz=147e6, high_hz=153e6):
    """The register writes of a user's start-up: temperature, nominal step, the code window's trims
    at the bench's two temperatures, margin and CONTROL, as (address, data)."""
    first, second = sorted((temperature, away))
    writes = [(REGISTER["temperature"], signed_byte(temperature)),
              (REGISTER["nominal_step"], nominal_step(parameters)),
              (REGISTER["t1"], signed_byte(first)), (REGISTER["t2"], signed_byte(second))]
    for name, reference, celsius in (("low_t1", low_hz, first), ("high_t1", high_hz, first),
                                     ("low_t2", low_hz, second), ("high_t2", high_hz, second)):
        coarse, fine = code_for(parameters, reference * DIVIDE, celsius)
        writes.append((REGISTER[name], (coarse << 8) | fine))
    writes += [(REGISTER["margin"], margin), (REGISTER["control"], CONTROL_WORD)]
    return writes


def signed_byte(celsius):
    value = int(round(celsius))
    if not -128 <= value <= 127:
        raise ValueError(f"{celsius} C does not fit the signed temperature register")
    return value & 0xFF


# PIN STIMULUS

def spi_frame(start, address, data, period=SPI_PERIOD):
    """Pin events (time, pin, level) of one mode-0 write frame: the write flag, 7 address bits and 16 data bits,
    MSB first, data set while sclk is low."""
    if not 0 <= address < 128 or not 0 <= data < 1 << 16:
        raise ValueError(f"register {address:#x} or data {data:#x} out of range")
    word = (1 << 23) | (address << 16) | data
    events = [(start, "spi_csn", 0)]
    for index in range(24):
        begin = start + index * period
        events += [(begin + period / 4, "spi_mosi", (word >> (23 - index)) & 1),
                   (begin + period / 2, "spi_sclk", 1), (begin + period, "spi_sclk", 0)]
    events.append((start + 24.5 * period, "spi_csn", 1))
    return events, start + 24.5 * period


def write_events(start, writes):
    events = []
    for address, data in writes:
        frame, end = spi_frame(start, address, data)
        events += frame
        start = end + SPI_GAP
    return events, start


PINS = ("enable", "stby", "spi_sclk", "spi_csn", "spi_mosi")
IDLE = {"enable": 0, "stby": 0, "spi_sclk": 0, "spi_csn": 1, "spi_mosi": 0}


def pin_table(events):
    """d_source rows: the time and every pin's state after each event time."""
    levels = dict(IDLE)
    rows = [(0.0, dict(levels))]
    for when, pin, level in sorted(events, key=lambda event: event[0]):
        if pin not in levels or level not in (0, 1):
            raise ValueError(f"bad pin event {pin} = {level}")
        levels[pin] = level
        if when <= rows[-1][0]:
            if when < rows[-1][0] - 1e-15:
                raise ValueError("pin events out of order")
            rows[-1] = (rows[-1][0], dict(levels))
        else:
            rows.append((when, dict(levels)))
    return "\n".join(f"{when:.12e} " + " ".join(f"{row[pin]}s" for pin in PINS) for when, row in rows) + "\n"


# REFERENCE AND NOISE SOURCES

def reference_source(period, start, stop, errors=None):
    """The reference through its source resistance, and with time errors (s, one a reference edge) the file
    source of refph that carries them to the model's detector in ps. Returns the lines, the refph file's text
    and the first edge's mid-crossing time.

    The errors reach only the detector: a PWL reference with them on its edges costs a search through every
    point at every time step (16 CPU-minutes for 214 us), and the logic and the retiming flop then run on the
    ideal edges, which moves the proportional step by the reference's own error, a few ps at most."""
    first = start + REFERENCE_EDGE / 2
    lines = [f"vrefsrc refsrc 0 pulse(0 {{vdd}} {start:.9e} {REFERENCE_EDGE:.3e} {REFERENCE_EDGE:.3e}"
             f" {period / 2 - REFERENCE_EDGE:.9e} {period:.12e})", f"rref refsrc ref {SOURCE_OHMS}"]
    if errors is None:
        return lines + ["vrefph refph 0 0"], None, first
    count = int(math.ceil((stop - start) / period)) + 1
    errors = np.asarray(errors, dtype=float)
    if errors.size < count:
        raise ValueError(f"{errors.size} edge errors for {count} reference cycles")
    text = "0 0\n" + "".join(f"{first + index * period:.12e} {errors[index] * 1e12:.6f}\n" for index in range(count))
    lines += ["arefph [refph] refnoise",
              '.model refnoise filesource (file="refph.txt" amploffset=[0] amplscale=[1] timeoffset=0'
              " timescale=1 timerelative=false amplstep=false)"]
    return lines, text, first


def continued(head, items, tail, per_line=8):
    lines = [head]
    for index in range(0, len(items), per_line):
        lines.append("+ " + " ".join(items[index:index + per_line]))
    lines[-1] += tail
    return lines


def pwl_steps(name, node, steps):
    """A source holding each (time, value) from its time on, with 1 ns ramps."""
    points = [f"0 {steps[0][1]:.6g}"]
    for (when, value), (_, previous) in zip(steps[1:], steps[:-1]):
        points += [f"{when:.9e} {previous:.6g}", f"{when + 1e-9:.9e} {value:.6g}"]
    return f"v{name} {node} 0 pwl({' '.join(points)})"


# DECK

ANALOG_LINES = (tuple(f"f{k}" for k in range(8)) + tuple(f"c{k}" for k in range(6)) + tuple(f"t{k}" for k in range(4))
                + ("amp_en",))
RECORDED = ("lock", "state3", "state2", "state1", "state0", "stby", "t3", "t2", "t1", "t0")


def run_deck(corner, folder, parameters, setup):
    """One model run through pll_control. setup holds: reference_hz, stop_s, events (pin events), temperatures
    and restart_phases ((time, value) steps), retime_s, optional edge_errors_s (one a reference
    cycle) and frequency_noise (sigma Hz, sample s, seed). Returns the record and the run's CPU seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    vvp = cosim.compile_control(folder)
    period = 1 / setup["reference_hz"]
    stop = setup["stop_s"]
    (folder / "pins.txt").write_text(pin_table(setup["events"]))
    source, phase_file, first_edge = reference_source(period, 2e-9, stop, setup.get("detector_errors_s"))
    if phase_file:
        (folder / "refph.txt").write_text(phase_file)
    vdd = corner.vdd
    model = dict(parameters, f_ref=setup["reference_hz"], t_ref0=first_edge)
    instance = ("nvco " + " ".join(["f0", "f1", "f2", "f3", "f4", "f5", "f6", "f7", "pla", "plb", "paa", "pab",
                                    "div", "vdd", "0", "c0", "c1", "c2", "c3", "c4", "c5", "t0", "t1", "t2", "t3",
                                    "preset", "decision", "amp_en", "temp", "rph",
                                    "refph",
                                    "fnoise", "late", "div64", "amp_low", "amp_high", "tout"]) + " vco")
    values = [f"{name}={value:.12g}" for name, value in model.items()]
    dac = ANALOG_LINES + ("pla", "plb", "paa", "pab", "decision", "preset")
    dac += tuple(name for name in RECORDED if name not in dac)
    digital = {name: f"{name}_d" for name in cosim.CONTROL_OUTPUTS}
    digital |= {"ref": "ref_d", "up": "decision_d", "div64": "div64_d", "amp_low": "amp_low_d", "amp_high": "amp_high_d",
                "enable": "enable_d", "stby": "stby_d", "spi_sclk": "spi_sclk_d", "spi_csn": "spi_csn_d",
                "spi_mosi": "spi_mosi_d"}
    noise = setup.get("frequency_noise")
    extra = tuple(setup.get("saved", ()))
    points = setup.get("points_per_cycle", POINTS_PER_CYCLE)
    lines = [
        "* model run through pll_control",
        ".option method=trap",
        f".param vdd={vdd}",
        "vvdd vdd 0 {vdd}",
        *source,
        pwl_steps("temp", "temp", setup["temperatures"]),
        pwl_steps("rph", "rph", setup["restart_phases"]),
        (f"vfnoise fnoise 0 dc 0 trrandom(2 {noise[1]:.6e} 0 {noise[0]:.6e} 0)" if noise else "vfnoise fnoise 0 0"),
        instance,
        *continued(".model vco vco_div32", values, ""),
        # OSCILLATOR AND DETECTOR TO THE LOGIC
        "aref [ref late div64 amp_low amp_high] [ref_d late_d div64_d amp_low_d amp_high_d] sense",
        f".model sense adc_bridge in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} rise_delay=1e-12 fall_delay=1e-12",
        "aretime late_d ref_d null null decision_d decision_n_d retime",
        f".model retime d_dff clk_delay={setup['retime_s']:.4e} set_delay=1e-12 reset_delay=1e-12 ic=0"
        " rise_delay=1e-12 fall_delay=1e-12",
        # GEAR DRIVERS, as in the detector
        "ainvlow sel_low_d sel_low_n_d gate_inv",
        "ainvacq sel_acq_d sel_acq_n_d gate_inv",
        ".model gate_inv d_inverter rise_delay=1e-12 fall_delay=1e-12",
        "agla [sel_low_d decision_n_d] pla_d gate_nand",
        "agaa [sel_acq_d decision_n_d] paa_d gate_nand",
        ".model gate_nand d_nand rise_delay=1e-12 fall_delay=1e-12",
        "aglb [sel_low_n_d decision_n_d] plb_d gate_nor",
        "agab [sel_acq_n_d decision_n_d] pab_d gate_nor",
        ".model gate_nor d_nor rise_delay=1e-12 fall_delay=1e-12",
        # LOGIC AND PINS
        *cosim.control_lines(vvp, digital),
        "apins [enable_d stby_d spi_sclk_d spi_csn_d spi_mosi_d] pins",
        '.model pins d_source input_file="pins.txt"',
        f"aout [{' '.join(name + '_d' if name != 'preset' else 'div_preset_d' for name in dac)}] [{' '.join(dac)}] lines",
        f".model lines dac_bridge out_low=0 out_high={vdd:.4g} out_undef=0 t_rise={EDGE:.3g} t_fall={EDGE:.3g}",
        ".control",
        f"pre_osdi {ROOT / 'build' / 'model' / 'vco_div32.osdi'}",
        "set xtrtol=7",
        f"set rndseed={noise[2] if noise else 1}",
        "set wr_singlescale",
        f"save tout {' '.join(RECORDED + extra)}",
        *(f"stop when v(lock) > {vdd / 2:.4g}" for _ in range(1) if setup.get("stop_at_lock")),
        f"tran {period / points:.6e} {stop:.6e} 0 {period / points:.6e}",
        "rusage time totiter traniter tranpoints accept rejected",
        f"wrdata run.txt tout {' '.join(RECORDED + extra)}",
        ".endc",
        ".end",
    ]
    started = clock.time()
    ngspice(corner, folder, "\n".join(lines) + "\n")
    columns = measure.read_wrdata(folder / "run.txt", 1 + len(RECORDED) + len(extra), repeated="last")
    record = {"time": columns[0], "tout_ps": columns[1]}
    for name, values in zip(RECORDED, columns[2:]):
        record[name] = values > vdd / 2
    for name, values in zip(extra, columns[2 + len(RECORDED):]):
        record[name] = values
    record["state"] = sum(record[f"state{bit}"].astype(int) << bit for bit in range(4))
    record["tail"] = sum(record[f"t{bit}"].astype(int) << bit for bit in range(4))
    record["first_edge_s"] = first_edge
    record["period_s"] = period
    cpu = float(re.search(r"cpu_seconds = (\S+)", (folder / "cpu.txt").read_text())[1])
    record["cpu_s"] = cpu
    record["wall_s"] = clock.time() - started
    return record


def states_seen(record):
    """State names in the order the run entered them."""
    state = record["state"]
    changes = np.r_[0, np.nonzero(np.diff(state))[0] + 1]
    return [STATES[value] if value < len(STATES) else str(value) for value in state[changes]]


# DETECTOR ON TRANSISTORS

DETECTOR_DECK = ROOT / "bench" / "bbpd_tb.sp"
DETECTOR_FIGURES = ("offset_ps", "hysteresis_ps", "up_settle_ps", "measure_failures")


def detector_figures(corner):
    """The detector's flip point, hysteresis and retiming delay from its own testbench at the corner, with the
    corner's header and the bench's netlist in place of the testbench's includes. The testbench finds the flip
    point after each decision by bisection, and prints the flip point after an up decision less the one after a
    down decision. Its negative, the model's hysteresis, is positive when the detector favours repeating its
    decision. The retiming delay is the latest of the testbench's reference-to-up delays."""
    text = DETECTOR_DECK.read_text()
    head = [f'.include "{corner.header}"', f".param vdd={corner.vdd}", f".temp {corner.temp:g}",
            f'.include "{corner.netlist}"']
    if ".include corner.inc\n" not in text or ".include spice/bbpd.sp\n" not in text:
        raise BenchFailure(f"{DETECTOR_DECK.name} no longer includes corner.inc and spice/bbpd.sp")
    text = text.replace(".include corner.inc\n", "\n".join(head) + "\n").replace(".include spice/bbpd.sp\n", "")
    # The testbench's tdec measure times the sense latch alone (its resolve figure), which the model does not
    # use, and it has no crossing where a fixed-delay case keeps its decision (two cases at slow). Those failures
    # are accepted, and any other error line fails the bench.
    folder = corner.folder / "detector"
    try:
        log = ngspice(corner, folder, text)
        resolve_failures = 0
    except BenchFailure:
        log = (folder / "ngspice.log").read_text(errors="replace")
        errors = log_errors(log)
        if not errors or not all(re.match(r"Error: measure\s+tdec\s+when", line.strip()) for line in errors):
            raise
        resolve_failures = len(errors)
    found = {}
    for name in DETECTOR_FIGURES:
        values = re.findall(rf"^{name} = (\S+)\s*$", log, re.M)
        if len(values) != 1:
            raise BenchFailure(f"the detector testbench printed {name} {len(values)} times")
        found[name] = float(values[0])
    if found["measure_failures"] != resolve_failures:
        raise BenchFailure(f"{found['measure_failures']:g} measures failed in the detector testbench")
    if not abs(found["hysteresis_ps"]) < 10 or not 200 < found["up_settle_ps"] < 2000:
        raise BenchFailure(f"detector figures out of reach: {found}")
    return {"offset_s": found["offset_ps"] * 1e-12, "hysteresis_s": -found["hysteresis_ps"] * 1e-12,
            "retime_s": found["up_settle_ps"] * 1e-12}


# RUNS AT THE CORNER

DIV64_DELAY = 114e-12             # one TSPC stage from its clock, the detector bench's clock-to-output figure
AMP_SETTLE = 197e-9               # the amplitude detector's trough hold at slow and the wcs resistor corner
AMP_IDLE = 1.0                    # the held swing reads high until the hold node has recharged
DIVIDER_PHASES = (0.0, 1.0)       # oscillator cycles of the restart phase, for the cold locks
RESTART_WORST = 1.75              # the restart phase of the relocks, the latest of eight over a d2 period
ENABLE_AT = 0.1e-6
RECORD_START = 80e-6              # the cold-lock limit: the record needs the lock flag from here on
RECORD = 105e-6                   # at least 100 us, so the record resolves 10 kHz
ASLEEP = 4e-6
RELOCK_WAIT = 10e-6
REFERENCES = (147e6, 150e6, 153e6)
NOISE_SEED = 7
JITTER_BAND = (10e3, 40e6)
TRANSFER_SEGMENT = 512


def measured_figures(corner, record):
    """The bench's reads that the model takes beside the tuning table."""
    side, detector = record["side"], record["detector"]
    here = record["temperatures"][oscillator_key(record, corner.temp)]
    away_temperature = [float(key) for key in record["temperatures"] if abs(float(key) - corner.temp) > 1e-6][0]
    swing_tc = (side["held_swing_v"] / here["swing_v"] - 1) / (away_temperature - corner.temp)
    return {"temperature": corner.temp, "away": away_temperature,
            "halves_hz": {"pla": side["low_half_hz"], "plb": side["low_half_hz"],
                          "paa": side["acquisition_half_hz"], "pab": side["acquisition_half_hz"]},
            "tail_step_hz": side["tail_step_hz"], "swing_ratio": side["swing_ratio"], "swing_tc": swing_tc,
            "flip_s": detector["offset_s"], "hysteresis_s": detector["hysteresis_s"],
            "retime_s": detector["retime_s"], "div64_delay_s": DIV64_DELAY,
            "restart_cycles": record["restart"]["restart_cycles"]}


def corner_parameters(tuning, record, measured):
    parameters = model_table(tuning, record, measured)
    parameters |= {"amp_tau": AMP_SETTLE / 5, "swing_idle": AMP_IDLE}
    return parameters


def start_events(parameters, measured):
    writes = register_writes(parameters, measured["temperature"], measured["away"])
    events, end = write_events(ENABLE_AT + WRITES_FROM, writes)
    return [(ENABLE_AT, "enable", 1)] + events, end


def cold_setup(parameters, measured, reference, phase):
    events, _ = start_events(parameters, measured)
    return {"reference_hz": reference, "stop_s": ENABLE_AT + LOCK_LIMIT, "events": events,
            "temperatures": [(0.0, measured["temperature"])], "restart_phases": [(0.0, phase)],
            "retime_s": measured["retime_s"], "stop_at_lock": True}


def chained_setup(parameters, measured, noise, phases=(RESTART_WORST,), record=True):
    """Cold lock at 150 MHz, the noisy record from RECORD_START, then for each restart phase a relock to the away
    temperature and one back. The first wake finds the drift table still the trims' straight line, and the
    second finds it learned at the away temperature."""
    events, end = start_events(parameters, measured)
    if end > RECORD_START / 2:
        raise BenchFailure("the start-up writes run into the cold lock")
    here, away = measured["temperature"], measured["away"]
    temperatures, restarts = [(0.0, here)], [(0.0, DIVIDER_PHASES[0])]
    sleeps = []
    start = RECORD_START + RECORD + 1e-6 if record else RECORD_START
    for phase in phases:
        for wake_temperature in (away, here):
            sleep = start
            change = sleep + 1e-6
            frames, _ = write_events(change + 0.2e-6, [(REGISTER["temperature"], signed_byte(wake_temperature))])
            wake = sleep + ASLEEP
            events += [(sleep, "stby", 1)] + frames + [(wake, "stby", 0)]
            temperatures.append((change, wake_temperature))
            restarts.append((change, phase))
            sleeps.append((sleep, wake, wake_temperature, phase))
            start = wake + RELOCK_WAIT
    setup = {"reference_hz": 150e6, "stop_s": start, "events": events, "temperatures": temperatures,
             "restart_phases": restarts, "retime_s": measured["retime_s"],
             "sleeps": sleeps}
    return setup | noise_setup(start, noise) if record else setup


def noise_setup(stop, noise):
    """Edge errors of the reference (its profile) and of the detector's view (the reference plus the detector's
    input noise), and the oscillator's white frequency noise as trrandom, all seeded."""
    import noise as budget    # the noise code is the budget's, and only this run needs it
    period = 1 / 150e6
    count = int(math.ceil(stop / period)) + 2
    reference = budget.reference_phase_sequence(count, seed=NOISE_SEED, rate=1 / period)
    generator = np.random.default_rng(NOISE_SEED + 1)
    detector = generator.normal(0.0, noise["detector_noise_s"], count)
    setup = {"edge_errors_s": reference, "detector_errors_s": reference + detector}
    # The free oscillator's white FM carries the tank and its control lines together
    white = noise.get("free_white_fm_hz2_per_hz") or noise.get("vco_white_fm_hz2_per_hz")
    if white:
        sample = period / NOISE_SAMPLES_PER_CYCLE
        setup["frequency_noise"] = (math.sqrt(white / (2 * sample)), sample, NOISE_SEED)
    return setup


def lock_from(record, start, limit, what):
    try:
        return measure.lock_time(record["time"], record["lock"], start, limit)
    except ValueError as error:
        seen = " ".join(states_seen(record))
        raise BenchFailure(f"{what}: {error} (states {seen})") from None


def cold_lock(corner, parameters, measured, reference, phase):
    """One cold lock. A run that does not lock returns its failure, so the other runs still report."""
    name = f"cold_{reference / 1e6:.0f}_{phase:g}".replace(".", "p")
    record = run_deck(corner, corner.folder / "model_runs" / name, parameters,
                      cold_setup(parameters, measured, reference, phase))
    try:
        lock = lock_from(record, ENABLE_AT, LOCK_LIMIT, name)
    except BenchFailure as failure:
        return {"name": name, "failure": str(failure), "cpu_s": record["cpu_s"]}
    return {"name": name, "lock_s": lock, "cpu_s": record["cpu_s"], "states": states_seen(record)}


def chained_run(corner, parameters, measured, noise):
    setup = chained_setup(parameters, measured, noise)
    record = run_deck(corner, corner.folder / "model_runs" / "chained", parameters, setup)
    cold = lock_from(record, ENABLE_AT, LOCK_LIMIT, "chained cold lock")
    if cold > RECORD_START:
        raise BenchFailure(f"the chained run locked {cold * 1e6:.2f} us after enable, after its record began")
    # A wake that does not lock is kept as a failure, so the record's figures still print
    relocks, failures = [], []
    for sleep, wake, temperature, _ in setup["sleeps"]:
        try:
            value = lock_from(record, wake, RELOCK_WAIT, f"relock waking at {temperature:g} C")
        except BenchFailure as failure:
            failures.append(str(failure))
            continue
        tails = [int(np.interp(when, record["time"], record["tail"])) for when in (sleep, wake + value)]
        relocks.append((value, temperature, tails))

    # Record: one sample a reference edge, at the ideal edge times
    period = record["period_s"]
    edges = record["first_edge_s"] + period * np.arange(int(math.ceil(RECORD_START / period)),
                                                        int((RECORD_START + RECORD) / period))
    inside = (record["time"] >= edges[0]) & (record["time"] <= edges[-1])
    if not record["lock"][inside].all():
        raise BenchFailure("the lock flag fell during the noisy record")
    output = measure.sample_at(record["time"], record["tout_ps"], edges) * 1e-12
    index = np.rint((edges - record["first_edge_s"]) / period).astype(int)
    detector_view = setup["detector_errors_s"][index]
    jitter = measure.jitter_from_time_error(output, 1 / period, *JITTER_BAND)
    frequencies, transfer = measure.phase_transfer(detector_view, output, 1 / period, TRANSFER_SEGMENT)
    bandwidth = measure.bandwidth_3db(frequencies, transfer)
    return {"cold_s": cold, "relocks": relocks, "failures": failures, "jitter_s": jitter, "bandwidth_hz": bandwidth,
            "transfer": (frequencies, transfer), "cpu_s": record["cpu_s"], "states": states_seen(record)}


def noise_figures(corner, parameters):
    """The noise budget's sources at slow, where the jitter row is judged; elsewhere the detector's input noise
    alone, since the budget's decks do not fit the bench's line there."""
    import noise as budget
    if corner.name != "slow":
        detector = budget.detector_noise(corner, corner.folder / "noise" / "detector")
        return {"detector_noise_s": detector["detector_noise_s"]}
    coarse, fine = code_for(parameters, 150e6 * DIVIDE, corner.temp)
    return budget.noise_sources(corner, corner.folder / "noise", tail=int(parameters["tail_fit"]),
                                codes=(coarse, fine), lsb_hz=parameters[f"fr{coarse}"] / 255)


def model_bench_runs(corner, tuning, record):
    """Every model run at the corner, side by side on the bench's workers, and their figures printed."""
    from decks import parallel
    measured = measured_figures(corner, record)
    parameters = corner_parameters(tuning, record, measured)
    noise = noise_figures(corner, parameters)
    jobs = [(chained_run, (corner, parameters, measured, noise))]
    jobs += [(cold_lock, (corner, parameters, measured, reference, phase))
             for reference in REFERENCES for phase in DIVIDER_PHASES if (reference, phase) != (150e6, 0.0)]
    chained, *colds = parallel(jobs)

    failures = chained["failures"] + [run["failure"] for run in colds if "failure" in run]
    cpu = chained["cpu_s"] + sum(run["cpu_s"] for run in colds)
    print("# model runs: pll_control in d_cosim around the behavioural oscillator and detector")
    for run in colds:
        if "lock_s" in run:
            print(f"# {run['name']}: lock {run['lock_s'] * 1e6:.2f} us")
    for value, temperature, tails in chained["relocks"]:
        print(f"# relock waking at {temperature:g} C: {value * 1e6:.3f} us, tail code {tails[0]} asleep and "
              f"{tails[1]} at lock")
    print(f"# states of the chained run: {' '.join(chained['states'])}")
    print(f"# chained: lock {chained['cold_s'] * 1e6:.2f} us")
    if all("lock_s" in run for run in colds):
        print(f"cold_lock_us = {max([chained['cold_s']] + [run['lock_s'] for run in colds]) * 1e6:.2f}")
    if not chained["failures"]:
        print(f"relock_us = {max(value for value, _, _ in chained['relocks']) * 1e6:.3f}")
    if "vco_white_fm_hz2_per_hz" not in noise:
        print("# the noisy run at this corner carries no oscillator noise: the noise budget runs only at slow")
    if "free_white_fm_hz2_per_hz" in noise:
        print("# the noisy run carries the free oscillator's white FM with vpin, the tail-gate and the vbias lines; "
              "flicker is not in it")
    else:
        print("# flicker and control-line noise are not in the noisy run")
    print("# jitter is an estimate from device noise and simulated sensitivities")
    print(f"jitter_ps = {chained['jitter_s'] * 1e12:.4f}")
    print(f"bandwidth_mhz = {chained['bandwidth_hz'] / 1e6:.3f}")
    if "vco_white_fm_hz2_per_hz" in noise:
        import noise as budget
        _, _, by_source = budget.budget(noise)
        for name, value in by_source.items():
            key = name.replace(",", "").replace("-", "_").replace(" ", "_")
            print(f"budget_{key}_ps = {value * 1e12:.4f}")
    print(f"model_runs_cpu_minutes = {cpu / 60:.2f}")
    if failures:
        raise BenchFailure("; ".join(failures))
    return {"chained": chained, "colds": colds}


def restart_sweep(corner, tuning, record, steps=8):
    """Relocks warming and cooling at restart phases over a d2 period, in one run."""
    measured = measured_figures(corner, record)
    parameters = corner_parameters(tuning, record, measured)
    phases = [2.0 * index / steps for index in range(steps)]
    # The reference and the detector carry their noise as in the chained run, without the oscillator's
    import noise as budget
    setup = chained_setup(parameters, measured, {}, phases=phases, record=False)
    detector = budget.detector_noise(corner, corner.folder / "noise" / "detector")["detector_noise_s"]
    setup |= noise_setup(setup["stop_s"], {"detector_noise_s": detector})
    run = run_deck(corner, corner.folder / "model_runs" / "restart_sweep", parameters, setup)
    lock_from(run, ENABLE_AT, LOCK_LIMIT, "the sweep's cold lock")
    print(f"# restart-phase sweep at {corner.name}, relock in us waking at {measured['away']:g} and "
          f"{measured['temperature']:g} C")
    worst, missed = 0.0, 0
    for sleep, wake, temperature, phase in setup["sleeps"]:
        name = f"relock_{'warm' if temperature > measured['temperature'] else 'cool'}_phase_{phase:+.3f}_us"
        try:
            value = lock_from(run, wake, RELOCK_WAIT, name)
        except BenchFailure as failure:
            print(f"# {name}: {failure}")
            missed += 1
            continue
        worst = max(worst, value)
        print(f"{name} = {value * 1e6:.3f}")
    print(f"sweep_cpu_minutes = {run['cpu_s'] / 60:.2f}")
    if missed:
        raise BenchFailure(f"{missed} of {len(setup['sleeps'])} relocks did not lock")
    print(f"relock_sweep_worst_us = {worst * 1e6:.3f}")


if __name__ == "__main__":
    import argparse
    import json

    from decks import Corner
    parser = argparse.ArgumentParser(description="the restart-phase sweep on a finished model bench's records")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args()
    corner = Corner(arguments.corner)
    try:
        record = json.loads((corner.folder / "oscillator.json").read_text())
        record["restart"] = json.loads((corner.folder / "restart" / "restart.json").read_text())
        restart_sweep(corner, json.loads((corner.folder / "tuning.json").read_text()), record)
    except (OSError, KeyError, BenchFailure, ValueError) as failure:
        print(f"sweep failed: {failure}")
        raise SystemExit(1)
