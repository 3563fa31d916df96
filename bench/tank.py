import re

import measure
from decks import FINE_BITS, PROP, THERM, TMAX, BenchFailure, deck_head, ngspice, pwl, step, tail_lines

SETTLE = 1.5e-9                   # after a code step, before a window opens
TAIL_START = 4                    # the tail_start register's reset value
TAIL_FIRST = 40e-9                # the kick to the first read: swing within about 12 ns, the detector's trough node
                                  # and comparators within about 25 ns more at slow
TAIL_DWELL = 25e-9                # each later code: the detector follows a 0.1 V step within 14 to 24 ns
TAIL_HOLD = 15e-9                 # the chosen code, for its swing, its settling and its frequency
TAIL_EDGE_OHMS = 10e3             # with a kit inverter's input, about a 30 ps edge
LEAD = 30e-9                      # from the kick until the amplitude and the pinned nodes hold
KICK = 1e-3


def tank_instances():
    """The oscillator with every real load on its tank, as in pll_top, with its control lines as nodes."""
    return [
        "vvdd vdd 0 {vdd}",
        "iiref vdd iref 20u",
        "ven en 0 {vdd}",
        "xbias iref en amp_en ib_vco ib_div ib_c2c ib_buf ib_amp vpin vdd 0 bias",
        "xcoil tankp tankn vdd coil_pi",
        "xcore tankp tankn ib_vco tail0 tail1 tail2 tail3 tail_en vdd 0 vco_core",
        "xamp tankp tankn ib_amp amp_en amp_low amp_high vdd 0 amp_det",
        "xcoarse tankp tankn " + " ".join(THERM) + " b0 b1 vpin en vdd 0 coarse_bank",
        "xfine tankp tankn " + " ".join(FINE_BITS) + " en vdd 0 fine_bank",
        "xprop tankp tankn pla plb paa pab en vdd 0 prop_bank",
        "xbuf tankp tankn ib_buf lo_p lo_n vdd 0 cml_buf",
        "xlop lo_p 0 cap_cmim w=8.16u l=8.16u",
        "xlon lo_n 0 cap_cmim w=8.16u l=8.16u",
        "xdiv tankp tankn ib_div d2p d2n vdd 0 cml_div2",
        "xconv d2p d2n ib_c2c d2 vdd 0 cml_to_cmos",
        "xt1 d2 0 d4 vdd 0 tspc_div2",
        "xwtp tankp 0 cparasitic c=15f",
        "xwtn tankn 0 cparasitic c=15f",
    ]


def tank_frequencies(corner, name, steps, window, tail, lead=LEAD, settle=SETTLE):
    """Mean frequency in each step's window, at the given tail code. The first step is held for the lead, every
    later one for its settle (one figure for all, or one a step) and the window."""
    settles = list(settle) if isinstance(settle, (list, tuple)) else [settle] * len(steps)
    if len(settles) != len(steps):
        raise ValueError(f"{len(settles)} settle times for {len(steps)} steps")
    starts, opens, closes, time_ = [], [], [], 0.0
    for index, wait in enumerate(settles):
        starts.append(time_)
        opens.append(lead if index == 0 else time_ + wait)
        closes.append(opens[-1] + window)
        time_ = closes[-1]
    time, difference = scheduled_run(corner, name, list(zip(starts, steps)), time_, tail)
    edges = measure.crossings(time, difference, 0.0, "rise")
    found = []
    for index, (begin, end) in enumerate(zip(opens, closes)):
        inside = edges[(edges >= begin) & (edges < end)]
        if inside.size < 6:
            raise BenchFailure(f"{name}: step {index} has {inside.size} oscillator cycles in its window; the tank does not run")
        found.append((inside.size - 1) / (inside[-1] - inside[0]))
    return found


def control_sources(corner, schedule, tail):
    """One source a control line, holding each scheduled level from its time (the first from t = 0, and so in
    the operating point), with the tail at the given code and the amplitude detector off, as in lock."""
    tail = tail_lines(tail) | {"amp_en": 0}
    names = THERM + ["b0", "b1"] + FINE_BITS + PROP + list(tail)
    return [pwl(name, name, [(start, (levels | tail)[name]) for start, levels in schedule], corner.vdd)
            for name in names]


def scheduled_deck(corner, schedule, stop, tail, kick=KICK, extra=(), written=("v(tankp)-v(tankn)",)):
    """The tank with its real loads, its controls changing at the times of schedule ((time, line levels) pairs,
    the first at 0), and any extra source lines. A current kick (amperes for 100 ps) starts it, since an initial
    condition on a node held by the coil leaves KLU a singular matrix."""
    lines = deck_head(corner, "* tank frequency through a schedule of codes") + tank_instances()
    lines += control_sources(corner, schedule, tail)
    lines += [f"ikick tankp tankn pulse(0 {kick:.4g} 0.1n 20p 20p 100p 1)", *extra]
    lines += [
        ".control",
        "set wr_singlescale",
        "save tankp tankn",
        f"tran {TMAX:.6e} {stop:.6e} 0 {TMAX:.6e}",
        "wrdata tank.txt " + " ".join(written),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def scheduled_run(corner, name, schedule, stop, tail, kick=KICK, extra=(), written=("v(tankp)-v(tankn)",)):
    """Time and the written tank voltages of a scheduled deck."""
    folder = corner.folder / name
    ngspice(corner, folder, scheduled_deck(corner, schedule, stop, tail, kick, extra, written))
    return measure.read_wrdata(folder / "tank.txt", len(written), repeated="last")


def ac_deck(corner, codes, tail, start, stop, points):
    """Small-signal differential impedance of the tank at its operating point, one sweep a code. The control
    sources are altered between sweeps, so the kit is loaded once for every code."""
    # Every code's operating point needs gmin stepping, so the direct Newton attempt is skipped to save its time.
    lines = deck_head(corner, "* tank impedance at its operating point", klu=False) + [".option noopiter"]
    lines += tank_instances()
    tail = tail_lines(tail) | {"amp_en": 0}
    lines += [f"v{name} {name} 0 {corner.vdd * level:.4f}" for name, level in (codes[0] | tail).items()]
    lines += ["iac tankn tankp dc 0 ac 1", ".control", "save tankp tankn"]
    for index, levels in enumerate(codes):
        lines += [f"alter v{name} dc = {corner.vdd * level:.4f}" for name, level in (levels | tail).items()]
        lines += [f"ac lin {points} {start:.6e} {stop:.6e}", f"wrdata ac{index}.txt v(tankp)-v(tankn)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ac_impedances(corner, name, codes, tail, start, stop, points):
    """Frequency and complex differential impedance of every code's sweep."""
    folder = corner.folder / name
    for old in folder.glob("ac*.txt"):
        old.unlink()
    ngspice(corner, folder, ac_deck(corner, codes, tail, start, stop, points))
    sweeps = []
    for index in range(len(codes)):
        frequency, real, imaginary = measure.read_wrdata(folder / f"ac{index}.txt", 2)
        if frequency.size != points:
            raise BenchFailure(f"{name}: sweep {index} has {frequency.size} points, expected {points}")
        sweeps.append((frequency, real + 1j * imaginary))
    return sweeps


# TAIL SEARCH

def tail_search_deck(corner, coarse, fine, start, temp=None, dwell=TAIL_DWELL, hold=TAIL_HOLD, then=(),
                     single=False, options=()):
    """The tank at fixed codes, with its tail code stepped as the logic's tail search steps it: one code a
    dwell, up while the amplitude detector reads low, down while it reads high, until it reads inside its
    window; a reversal or an end code ends the search as a failure. A single search is WAKE's nudge: one
    read and at most one step, which an end code skips. The deck then turns the detector off, as
    the logic does after START, holds the code, and goes on through the (line levels, duration) segments of
    then at the chosen tail code."""
    lines = deck_head(corner, "* tail search against the amplitude detector") + list(options)
    if temp is not None:
        lines.append(f".temp {temp:g}")
    lines += tank_instances()
    levels = step(coarse, fine) | tail_lines(start) | {"amp_en": 1}
    levels.pop("tail_en")
    lines += [f"v{name} {name}_src 0 dc {corner.vdd * level:.4f}" for name, level in levels.items()]
    lines += [f"r{name} {name}_src {name} {TAIL_EDGE_OHMS:g}" for name in levels]
    lines += ["vtail_en tail_en 0 {vdd}", f"ikick tankp tankn pulse(0 {KICK:.4g} 0.1n 20p 20p 100p 1)"]
    half = corner.vdd / 2
    lines += [
        ".control",
        "set wr_singlescale",
        "save tankp tankn amp_low amp_high",
        f"let code = {start}",
        "let moved = 0",
        "let wentup = 0",
        "let status = 0",
        "let tchange = 0",
        f"let single = {int(single)}",
        f"let tnext = {TAIL_FIRST:.6e}",
        "stop when time = $&tnext",
        f"tran {TMAX:.6e} {TAIL_FIRST + dwell * 17 + hold + sum(duration for _, duration in then):.6e} 0 {TMAX:.6e}",
        "let reads = 0",
        "while status eq 0",
        # A transient that failed leaves no vectors to read, so the loop is bounded by the reads a search can take
        "  let reads = reads + 1",
        "  if reads gt 17",
        "    let status = 3",
        "    break",
        "  end",
        "  let count = length(time)",
        "  let lowline = v(amp_low)",
        "  let highline = v(amp_high)",
        f"  let low = lowline[count - 1] gt {half:.4f}",
        f"  let high = highline[count - 1] gt {half:.4f}",
        "  echo tailread $&tnext $&code $&low $&high",
        "  let wantup = low * (1 - high)",
        "  if (high + wantup) eq 0",
        "    let status = 1",
        "  else",
        "    let reversed = moved * (wentup ne wantup)",
        "    let atend = wantup * (code eq 15) + high * (code eq 0)",
        "    if (reversed + atend) gt 0",
        "      let status = 2 - single",
        "    else",
        "      let code = code + 2 * wantup - 1",
        "      let moved = 1",
        "      let wentup = wantup",
        "      let tchange = tnext",
    ]
    for bit in range(4):
        lines += [f"      let level = {corner.vdd:.4f} * (floor(code / {1 << bit}) - 2 * floor(code / {2 << bit}))",
                  f"      alter vtail{bit} dc = $&level"]
    lines += [
        "      if single eq 1",
        "        let status = 1",
        "      else",
        f"        let tnext = tnext + {dwell:.6e}",
        "        stop when time = $&tnext",
        "        resume",
        "      end",
        "    end",
        "  end",
        "end",
        "echo tailchosen $&code $&status $&tchange",
        "alter vamp_en dc = 0",
        f"let tnext = tnext + {hold:.6e}",
        "stop when time = $&tnext",
        "resume",
    ]
    # The search has moved the tail lines, so a segment that names one always sets it
    previous = {name: level for name, level in levels.items() if not name.startswith("tail")} | {"amp_en": 0}
    for index, (segment, duration) in enumerate(then):
        changed = {name: level for name, level in segment.items() if previous.get(name) != level}
        unknown = set(segment) - set(levels)
        if unknown:
            raise ValueError(f"segment {index} sets lines the deck does not drive: {sorted(unknown)}")
        previous |= segment
        lines += [f"alter v{name} dc = {corner.vdd * level:.4f}" for name, level in changed.items()]
        lines += [f"echo segment {index} $&tnext", f"let tnext = tnext + {duration:.6e}",
                  "stop when time = $&tnext", "resume"]
    lines += [
        "wrdata tank.txt v(tankp)-v(tankn)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def tail_search(corner, name, coarse, fine, start=TAIL_START, temp=None, dwell=TAIL_DWELL, hold=TAIL_HOLD,
                then=(), single=False, options=()):
    """The tail code the logic's search would choose, the detector's reads on the way, the tank's time and
    differential voltage, the time of the last code change (0 when the start code was kept), the end of the
    hold, and each later segment's start and end."""
    folder = corner.folder / name
    log = ngspice(corner, folder, tail_search_deck(corner, coarse, fine, start, temp, dwell, hold, then, single,
                                                      options))
    reads = [(float(t), int(float(code)), int(float(low)), int(float(high)))
             for t, code, low, high in re.findall(r"^tailread (\S+) (\S+) (\S+) (\S+)\s*$", log, re.M)]
    chosen = re.findall(r"^tailchosen (\S+) (\S+) (\S+)\s*$", log, re.M)
    if len(chosen) != 1 or not reads:
        raise BenchFailure(f"{name}: the tail search printed {len(reads)} reads and {len(chosen)} results")
    code, status, change = int(float(chosen[0][0])), int(float(chosen[0][1])), float(chosen[0][2])
    if status != 1:
        raise BenchFailure(f"{name}: the tail search found no code inside the amplitude window: {reads}")
    starts = [float(value) for value in re.findall(r"^segment \d+ (\S+)\s*$", log, re.M)]
    if len(starts) != len(then):
        raise BenchFailure(f"{name}: the deck ran {len(starts)} of its {len(then)} later segments")
    segments = [(begin, begin + duration) for begin, (_, duration) in zip(starts, then)]
    time, difference = measure.read_wrdata(folder / "tank.txt", 1, repeated="last")
    hold_end = starts[0] if starts else float(time[-1])
    if time[-1] < (segments[-1][1] if segments else hold_end) - TMAX:
        raise BenchFailure(f"{name}: the deck stopped at {time[-1] * 1e9:.2f} ns, before its last segment ended")
    return {"code": code, "reads": reads, "change_s": change, "end_s": hold_end, "segments": segments,
            "time": time, "difference": difference}
