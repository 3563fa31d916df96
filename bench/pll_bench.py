#!/usr/bin/env python3
import argparse
import concurrent.futures
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import model_fit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
F_REF = 150e6
DIVIDE = 32
F_LO = F_REF * DIVIDE
TMAX = 1.0 / (F_LO * 50)          # every deck that feeds another steps at T/50 with trap
EDGE = 30e-12                     # control edges of the testbench sources
LEAD = 30e-9                      # start-up from the kick: the bank's gate rail and pinned nodes settle with about 6 ns
LEAD_TUNING = 20e-9
SETTLE = 1.5e-9                   # after a code step, before a window opens
WINDOW_COARSE = 2e-9
WINDOW_FINE = 3e-9
WINDOW_PROP = 8e-9
TAIL_CODE = 4
WORKERS = int(os.environ.get("PLL_BENCH_WORKERS", "8"))

CELLS = ["bias", "vco_core", "coarse_bank", "fine_bank", "prop_bank", "bbpd", "cml_div2", "cml_to_cmos",
         "tspc_div2", "cml_buf", "decap"]
FINE_BITS = [f"f{bit}" for bit in range(8)]
THERM = [f"th{index}" for index in range(1, 16)]
PROP = ["pla", "plb", "paa", "pab"]
PARKED = {"pla": 1, "plb": 0, "paa": 1, "pab": 0}


class BenchFailure(Exception):
    pass


# CORNER AND FILES

class Corner:
    """The corner's header, netlist and folder, from signoff's environment or made here for a run by hand."""

    def __init__(self, name=None):
        self.name = os.environ.get("SIGNOFF_CORNER") or name or "tt"
        self.folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "bench" / self.name).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        if os.environ.get("SIGNOFF_HEADER"):
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
            self.init = None
        else:
            self._own_files()

    def _own_files(self):
        text = (ROOT / "bench" / "corners" / f"{self.name}.inc").read_text()
        text = text.replace("$PDK_ROOT", os.environ["PDK_ROOT"])
        self.vdd = float(re.search(r"\.param vdd=(\S+)", text)[1])
        self.temp = float(re.search(r"\.temp (\S+)", text)[1])
        self.header = self.folder / "header.spice"
        self.header.write_text(text + f'.include "{ROOT / "spice" / "models" / "coil_pi.sp"}"\n')
        self.netlist = self.folder / "cells.spice"
        self.netlist.write_text("".join((ROOT / "spice" / f"{cell}.sp").read_text() + "\n" for cell in CELLS))
        self.init = self.folder / ".spiceinit"
        shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", self.init)
        with open(self.init, "a") as handle:
            handle.write("\nset num_threads=1\n")

    def environment(self):
        environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        if self.init:
            environment["SPICE_USERINIT_DIR"] = str(self.folder)
        return environment


def ngspice(corner, folder, deck):
    """Run one deck in its own folder; raise on any error line, and return the log."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "deck.sp"
    path.write_text(deck)
    log = folder / "ngspice.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, env=corner.environment(), stdout=stream,
                              stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    bad = [line for line in text.split("\n") if re.search(
        r"^\s*(Error|ERROR|Fatal)\b|error:|Timestep too small|simulation\(s\) aborted|no such vector|"
        r"Unable to open|doAnalyses: .*(aborted|failed)|singular matrix|has already run and can not be reused", line)]
    if done.returncode != 0 or bad:
        raise BenchFailure(f"ngspice failed in {folder}: {(bad or ['exit code %d' % done.returncode])[0].strip()[:160]}")
    return text


def deck_head(corner, title):
    return [title, f'.include "{corner.header}"', f'.include "{corner.netlist}"', ".option method=trap",
            f".param vdd={corner.vdd}"]


def pwl(name, node, steps, vdd):
    """A source that holds each step's level for its span, with real edges between steps."""
    points, last = [], None
    for start, level in steps:
        volts = vdd * level
        if last is None:
            points.append((0.0, volts))
        elif volts != last:
            points.append((start, last))
            points.append((start + EDGE, volts))
        last = volts
    text = " ".join(f"{time:.6e} {volts:.4f}" for time, volts in points)
    return f"v{name} {node} 0 pwl({text})"


def coarse_lines(code):
    """Thermometer and binary lines of a coarse code."""
    lines = {name: int(index < (code >> 2)) for index, name in enumerate(THERM)}
    lines |= {"b0": code & 1, "b1": (code >> 1) & 1}
    return lines


def fine_lines(code):
    return {name: (code >> bit) & 1 for bit, name in enumerate(FINE_BITS)}


# TANK DECKS

def tank_deck(corner, steps, window, lead):
    """The tank with its real loads, its controls stepping through steps (one dict of line levels each)."""
    span = SETTLE + window
    lines = deck_head(corner, "* tank frequency at stepped codes")
    lines += [
        "vvdd vdd 0 {vdd}",
        "iiref vdd iref 20u",
        "ven en 0 {vdd}",
        "xbias iref en ib_vco ib_div ib_c2c ib_buf vpin vdd 0 bias",
        "xcoil tankp tankn vdd coil_pi",
        "xcore tankp tankn ib_vco tail0 tail1 tail2 vdd 0 vco_core",
        "xcoarse tankp tankn " + " ".join(THERM) + " b0 b1 vpin vdd 0 coarse_bank",
        "xfine tankp tankn " + " ".join(FINE_BITS) + " vdd 0 fine_bank",
        "xprop tankp tankn pla plb paa pab vdd 0 prop_bank",
        "xbuf tankp tankn ib_buf lo_p lo_n vdd 0 cml_buf",
        "xlop lo_p 0 cap_cmim w=8.16u l=8.16u",
        "xlon lo_n 0 cap_cmim w=8.16u l=8.16u",
        "xdiv tankp tankn ib_div d2p d2n vdd 0 cml_div2",
        "xconv d2p d2n ib_c2c d2 vdd 0 cml_to_cmos",
        "xt1 d2 0 d4 vdd 0 tspc_div2",
        "xwtp tankp 0 cparasitic c=15f",
        "xwtn tankn 0 cparasitic c=15f",
    ]
    tail = {f"tail{bit}": (TAIL_CODE >> bit) & 1 for bit in range(3)}
    names = THERM + ["b0", "b1"] + FINE_BITS + PROP + list(tail)
    for name in names:
        lines.append(pwl(name, name, [(lead * bool(index) + index * span, (step | tail)[name])
                                      for index, step in enumerate(steps)], corner.vdd))
    stop = lead + len(steps) * span
    lines += [
        ".ic v(tankp)={vdd+0.3} v(tankn)={vdd-0.3}",
        ".control",
        "set wr_singlescale",
        f"tran {TMAX:.6e} {stop:.6e} 0 {TMAX:.6e}",
        "wrdata tank.txt v(tankp)-v(tankn)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def tank_frequencies(corner, name, steps, window, lead=LEAD):
    folder = corner.folder / name
    ngspice(corner, folder, tank_deck(corner, steps, window, lead))
    time, difference = measure.read_wrdata(folder / "tank.txt", 1)
    edges = measure.crossings(time, difference, 0.0, "rise")
    span = SETTLE + window
    found = []
    for index in range(len(steps)):
        inside = edges[(edges >= lead + index * span + SETTLE) & (edges < lead + (index + 1) * span)]
        if inside.size < 6:
            raise BenchFailure(f"{name}: step {index} has {inside.size} oscillator cycles in its window; the tank does not run")
        found.append((inside.size - 1) / (inside[-1] - inside[0]))
    return found


def parallel(jobs):
    """Run (function, arguments) pairs side by side, one ngspice each; raise the first failure."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, WORKERS)) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in jobs]
        return [future.result() for future in futures]


def step(coarse, fine, prop=None):
    return coarse_lines(coarse) | fine_lines(fine) | (prop or PARKED)


# TUNING BENCH

def tuning(corner):
    parts = [range(start, start + 32) for start in range(0, 64, 32)]
    jobs = [(tank_frequencies, (corner, f"tuning_f{fine}_c{part[0]}", [step(code, fine) for code in part], WINDOW_COARSE,
                                LEAD_TUNING)) for fine in (0, 255) for part in parts]
    results = parallel(jobs)
    low_fine = np.array(sum(results[:2], []))
    high_fine = np.array(sum(results[2:], []))
    steps = 0.5 * ((low_fine[:-1] - low_fine[1:]) + (high_fine[:-1] - high_fine[1:]))
    local = np.maximum(np.r_[steps[:1], steps], np.r_[steps, steps[-1:]])
    span = (high_fine - low_fine) / local
    record = {"corner": corner.name, "fine0_hz": low_fine.tolist(), "fine255_hz": high_fine.tolist()}
    (corner.folder / "tuning.json").write_text(json.dumps(record, indent=1))
    print(f"low_ghz = {min(low_fine.min(), high_fine.min()) / 1e9:.5f}")
    print(f"high_ghz = {max(low_fine.max(), high_fine.max()) / 1e9:.5f}")
    print(f"fine_span_steps = {span.min():.4f}")
    print(f"coarse_step_min_mhz = {steps.min() / 1e6:.4f}")
    print(f"coarse_step_max_mhz = {steps.max() / 1e6:.4f}")
    print(f"fine_range_min_mhz = {(high_fine - low_fine).min() / 1e6:.4f}")


# LOOP BENCH: OSCILLATOR AT THE CORNER

def interleaved(corner, name, reference, changes, window):
    """Each changed state between two runs of the reference state, so that a slow drift of the tank drops out."""
    steps = [reference]
    for change in changes:
        steps += [change, reference]
    found = tank_frequencies(corner, name, steps, window)
    return [found[2 * index + 1] - 0.5 * (found[2 * index] + found[2 * index + 2]) for index in range(len(changes))], found[0]


def find_code(corner):
    """Coarse code that puts the LO target near the middle of the fine range, and the fine and prop steps there."""
    scan = [0, 8, 16, 24, 32, 40, 48, 56, 63]
    found = tank_frequencies(corner, "scan", [step(code, 128) for code in scan], WINDOW_COARSE)
    coarse = int(round(np.interp(F_LO, found[::-1], scan[::-1])))
    coarse = min(max(coarse, 0), 63)
    codes = [1, 2, 4, 8, 16, 32, 64, 128, 255]
    halves = [{"pla": 0}, {"plb": 1}, {"paa": 0}, {"pab": 1}]
    neighbours = [step(max(coarse - 1, 0), 128), step(min(coarse + 1, 63), 128)]
    (fine, fine0), (prop, parked), near = parallel([
        (interleaved, (corner, "fine", step(coarse, 0), [step(coarse, code) for code in codes], WINDOW_FINE)),
        (interleaved, (corner, "prop", step(coarse, 128), [step(coarse, 128, PARKED | half) for half in halves],
                       WINDOW_PROP)),
        (tank_frequencies, (corner, "neighbours", neighbours, WINDOW_COARSE)),
    ])
    return {
        "coarse": coarse,
        "scan": dict(zip(scan, found)),
        "fine0_hz": fine0,
        "fine_rise_hz": dict(zip(codes, fine)),
        "prop_rise_hz": dict(zip(["pla0", "plb1", "paa0", "pab1"], prop)),
        "parked128_hz": parked,
        "neighbours_hz": near,
    }


def fit(table, temperature):
    """Model parameters at the chosen code, with the frequencies at both fine ends beside them."""
    fine0 = table["fine0_hz"]
    rise = table["fine_rise_hz"]
    prop = table["prop_rise_hz"]
    measured = {
        "f_fine0": fine0,
        "prop_state": PARKED,
        "fine_codes": {code: fine0 + value for code, value in rise.items()},
        "prop_steps": {"pla": -prop["pla0"], "plb": prop["plb1"], "paa": -prop["paa0"], "pab": prop["pab1"]},
    }
    parameters = model_fit.fit_parameters(measured, t_fit=temperature)
    return parameters, {"fine0": fine0, "fine255": fine0 + rise[255]}


def preset_for(ends, target):
    """Fine code and fraction (1/256 LSB) that put the parked oscillator on target, from the mean LSB."""
    lsb = (ends["fine255"] - ends["fine0"]) / 255
    code = (target - ends["fine0"]) / lsb
    if not 8 <= code <= 247:
        raise BenchFailure(f"the target needs fine code {code:.1f}, outside the usable range at the chosen coarse code")
    whole = int(math.floor(code))
    return whole, int(round((code - whole) * 256)) % 256, lsb



# LOOP BENCH: DETECTOR THRESHOLD

def detector_threshold(corner):
    """Sweep the divider edge through the reference edge at 1 ps a cycle and find where the decision flips."""
    period, cycles, start = 1 / F_REF, 80, 40e-12
    delay = 2e-9
    lines = deck_head(corner, "* detector threshold sweep")
    lines += [
        "vvdd vdd 0 {vdd}",
        f"vrefsrc refsrc 0 pulse(0 {{vdd}} {delay:.6e} 50p 50p {period / 2 - 50e-12:.6e} {period:.9e})",
        "rref refsrc ref 100",
        # The divider edge drifts 1 ps earlier each cycle, from 40 ps late.
        f"vdivsrc divsrc 0 pulse({{vdd}} 0 {delay + start - 20e-12:.6e} 40p 40p {period / 2 - 40e-12:.6e} {period - 1e-12:.9e})",
        "xdinv div divsrc vdd 0 sg13g2_inv_2",
        "xpd ref div sel_low sel_acq up pla plb paa pab vdd 0 bbpd",
        "vsl sel_low 0 {vdd}",
        "vsa sel_acq 0 0",
        *[f"xl{name} {name}_load {name} vdd 0 sg13g2_inv_1" for name in PROP],
        ".control",
        "set wr_singlescale",
        f"tran 2p {delay + (cycles + 0.5) * period:.6e} 0 5p",
        "wrdata sweep.txt v(ref) v(div) v(up)",
        ".endc",
        ".end",
    ]
    folder = corner.folder / "threshold"
    ngspice(corner, folder, "\n".join(lines) + "\n")
    time, ref, div, up = measure.read_wrdata(folder / "sweep.txt", 3)
    edges = pin_offsets(time, ref, div, up, corner.vdd)
    return threshold_from(edges)


def pin_offsets(time, ref, div, up, vdd):
    """For each reference edge: the divider-minus-reference offset at the detector pins and the decision taken."""
    half = vdd / 2
    ref_edges = measure.crossings(time, ref, half, "rise")
    div_edges = measure.crossings(time, div, half, "rise")
    period = float(np.median(np.diff(ref_edges)))
    ref_edges = ref_edges[(ref_edges > div_edges[0] - period / 2) & (ref_edges < div_edges[-1] + period / 2)]
    ref_edges = ref_edges[ref_edges + 0.9 * period < time[-1]]
    offsets = measure.edge_offsets(ref_edges, div_edges)
    decisions = np.interp(ref_edges + 0.8 * period, time, up) > half
    return ref_edges, offsets, decisions


def threshold_from(edges, overlap=2e-12):
    """Offset where the decision changes: midway between the latest divider edge decided early and the earliest
    decided late. The detector's hysteresis lets the two overlap a little; more than overlap means it does not resolve."""
    _, offsets, decisions = edges
    if decisions.all() or not decisions.any():
        raise BenchFailure("the detector gave one decision for every offset; it never resolves the divider edge")
    late = offsets[decisions]
    early = offsets[~decisions]
    if early.max() > late.min() + overlap:
        raise BenchFailure(f"the detector's decisions overlap between {late.min() * 1e12:.2f} and {early.max() * 1e12:.2f} ps")
    return 0.5 * (early.max() + late.min())


# LOOP BENCH: SETTLING RUN

def osdi_path():
    path = ROOT / "build" / "model" / "vco_div32.osdi"
    if not path.is_file():
        raise BenchFailure(f"{path} is missing; run make build")
    return path


def model_deck(corner, folder, parameters, preset, start_offset, cycles, close_after, gear, threshold, edge):
    """Behavioural oscillator and dividers, the transistor detector and the RTL, from preset codes and a set offset."""
    import cosim
    period = 1 / F_REF
    release = 2e-9
    delay = release + 2 * period
    # Divider edges fall at integer phase, so ph0 places the first one start_offset after the reference edge.
    first = delay + 25e-12 + threshold + start_offset
    phase0 = (-first * F_REF) % 1.0
    fine, frac = preset
    logic = cosim.loop_instance(folder, nodes={}, vdd=corner.vdd, fine_preset=fine, frac_preset=frac,
                                coarse_preset=0, tail_preset=TAIL_CODE, gear=gear, hold=0, close_after=close_after)
    stop = delay + (cycles + 1) * period
    lines = deck_head(corner, "* behavioural loop with the transistor detector")
    lines += [
        "vvdd vdd 0 {vdd}",
        f"vrefsrc refsrc 0 pulse(0 {{vdd}} {delay:.6e} 50p 50p {period / 2 - 50e-12:.6e} {period:.9e})",
        "rref refsrc ref 100",
        f"vrst rst_n 0 pwl(0 0 {release:.6e} 0 {release + EDGE:.6e} {{vdd}})",
        "xpd ref div sel_low sel_acq up pla plb paa pab vdd 0 bbpd",
        *[f"xl{name} {name}_load {name} vdd 0 sg13g2_inv_1" for name in PROP],
        *model_fit.model_lines("nvco", {port: "0" if port == "vss" else port for port in model_fit.PORTS}, parameters,
                               ph0=phase0, t_edge=edge),
        *logic,
        ".control",
        f"pre_osdi {osdi_path()}",
        "set wr_singlescale",
        f"tran 2p {stop:.6e} 0 10p",
        "wrdata loop.txt v(ref) v(div) v(up)",
        ".endc",
        ".end",
    ]
    ngspice(corner, folder, "\n".join(lines) + "\n")
    time, ref, div, up = measure.read_wrdata(folder / "loop.txt", 3, repeated="last")
    return pin_offsets(time, ref, div, up, corner.vdd)


def settling(corner, parameters, preset, threshold, edge):
    """Low gear from a 30 ps offset; the run must cross, reverse and recross, and holds 32 cycles after the crossing."""
    cycles = 320
    for attempt in range(3):
        folder = corner.folder / f"settling{attempt}"
        edges = model_deck(corner, folder, parameters, preset, 30e-12, cycles, 0, 2, threshold, edge)
        _, offsets, decisions = edges
        # The divider edge of the model is not the sweep's, so the run's own decisions place its threshold.
        flips = np.nonzero(decisions != decisions[0])[0]
        if not flips.size:
            cycles *= 2
            continue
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
    reverse = np.nonzero(decisions[crossing:] != decisions[crossing - 1])[0]
    flips = int(np.count_nonzero(np.diff(np.sign(window)) != 0))
    return {"error_ps": (error * 1e12).tolist(), "decisions": decisions.astype(int).tolist(), "crossing": crossing,
            "threshold_ps": own * 1e12, "start_ps": error[0] * 1e12,
            "wander_ps": measure.wander(window) * 1e12, "recrossings": flips,
            "reversal_cycles": int(reverse[0]) if reverse.size else None}


# LOOP BENCH: TRANSISTOR RUN

def transistor_deck(corner, folder, coarse, preset, ref_delay, cycles, close_after):
    import cosim
    period = 1 / F_REF
    release = LEAD
    fine, frac = preset
    nodes = {"ref": "ref", "up": "up", "rst_n": "rst_n"}
    logic = cosim.loop_instance(folder, nodes=nodes, vdd=corner.vdd, fine_preset=fine, frac_preset=frac,
                                coarse_preset=coarse, tail_preset=TAIL_CODE, gear=2, hold=0, close_after=close_after)
    stop = ref_delay + (cycles + 0.9) * period
    lines = deck_head(corner, "* every analog block on transistors with the RTL")
    lines += [
        "vvdd vdd 0 {vdd}",
        "iiref vdd iref 20u",
        "ven en 0 {vdd}",
        f"vrefsrc refsrc 0 pulse(0 {{vdd}} {ref_delay - 25e-12:.6e} 50p 50p {period / 2 - 50e-12:.6e} {period:.9e})",
        "rref refsrc ref 100",
        f"vrst rst_n 0 pwl(0 0 {release:.6e} 0 {release + EDGE:.6e} {{vdd}})",
        f"vdivrst div_rst_src 0 pwl(0 {{vdd}} {release:.6e} {{vdd}} {release + EDGE:.6e} 0)",
        "xdivrst div_rst div_rst_src vdd 0 sg13g2_buf_2",
        "xdut ref iref en div_rst lo_p lo_n up sel_low sel_acq " + " ".join(FINE_BITS) + " " + " ".join(THERM)
        + " b0 b1 tail0 tail1 tail2 div32 div64 vdd 0 pll_top",
        "xlop lo_p 0 cap_cmim w=8.16u l=8.16u",
        "xlon lo_n 0 cap_cmim w=8.16u l=8.16u",
        f'.include "{ROOT / "spice" / "pll_top.sp"}"',
        *logic,
        ".ic v(xdut.tankp)={vdd+0.3} v(xdut.tankn)={vdd-0.3}",
        ".control",
        "set wr_singlescale",
        f"tran {TMAX:.6e} {stop:.6e} 0 {TMAX:.6e}",
        "wrdata run.txt v(ref) v(div32) v(up) v(xdut.pla) v(xdut.plb) v(xdut.tankp)-v(xdut.tankn)",
        ".endc",
        ".end",
    ]
    ngspice(corner, folder, "\n".join(lines) + "\n")
    time, ref, div, up, pla, plb, tank = measure.read_wrdata(folder / "run.txt", 6, repeated="last")
    return time, ref, div, up, pla, plb, tank


def transistor_run(corner, name, coarse, preset, ref_delay, cycles, close_after, threshold):
    folder = corner.folder / name
    time, ref, div, up, pla, plb, tank = transistor_deck(corner, folder, coarse, preset, ref_delay, cycles, close_after)
    half = corner.vdd / 2
    ref_edges, offsets, decisions = pin_offsets(time, ref, div, up, corner.vdd)
    div_edges = measure.crossings(time, div, half, "rise")
    tank_edges = measure.crossings(time, tank, 0.0, "rise")
    counts = measure.divider_count(tank_edges, div_edges)
    period = 1 / F_REF
    low_a = np.interp(ref_edges + 0.8 * period, time, pla) > half
    low_b = np.interp(ref_edges + 0.8 * period, time, plb) > half
    lows = measure.crossings(time, div, 0.1 * corner.vdd, "rise")
    highs = measure.crossings(time, div, 0.9 * corner.vdd, "rise")
    before = np.searchsorted(lows, highs) - 1
    return {"ref_edges": ref_edges, "offsets": offsets, "decisions": decisions, "counts": counts,
            "pla": low_a, "plb": low_b, "div_edges": div_edges, "threshold": threshold,
            "rise_time": float(np.mean(highs[before >= 0] - lows[before[before >= 0]]))}


def judge_cycles(run, first, cycles):
    """Closed cycles with a wrong divider count, a decision of the wrong sign, or prop halves not following it."""
    bad = 0
    error = run["offsets"] - run["threshold"]
    counts = run["counts"]
    for index in range(first, min(first + cycles, len(error))):
        wrong_count = index < len(counts) and counts[index] != DIVIDE
        wrong_sign = bool(run["decisions"][index]) != (error[index] > 0)
        wrong_prop = not (run["pla"][index] == run["plb"][index] == run["decisions"][index])
        bad += bool(wrong_count or wrong_sign or wrong_prop)
    if len(error) < first + cycles:
        bad += first + cycles - len(error)
    return bad


# LOOP BENCH

OPEN_CYCLES = 2                   # reference edges of a step run before the loop acts
CLOSE_AFTER = OPEN_CYCLES + 1     # the wrapper's count: its gear selects rise just after edge OPEN_CYCLES
CLOSED_CYCLES = 10
REVERSAL_LIMIT = 4
RECROSSINGS = 3


def model_step(corner, name, parameters, preset, offset, threshold, edge):
    folder = corner.folder / name
    _, offsets, _ = model_deck(corner, folder, parameters, preset, offset, OPEN_CYCLES + CLOSED_CYCLES + 1,
                               CLOSE_AFTER, 2, threshold, edge)
    return measure.correction_rate(offsets[OPEN_CYCLES:OPEN_CYCLES + CLOSED_CYCLES])


def loop(corner):
    started = time.time()
    table, threshold = parallel([(find_code, (corner,)), (detector_threshold, (corner,))])
    parameters, ends = fit(table, corner.temp)
    fine, frac, lsb = preset_for(ends, F_LO)
    coarse = table["coarse"]
    print(f"coarse_code = {coarse}")
    print(f"lsb_mhz = {lsb / 1e6:.5f}")
    print(f"detector_threshold_ps = {threshold * 1e12:.3f}")

    # Free-running count on transistors at the fitted code, fraction zero so the code stays still
    count = transistor_run(corner, "count", coarse, (fine, 0), LEAD + 1e-9, 6, 1000, threshold)
    edges = count["div_edges"]
    if len(edges) < 4:
        raise BenchFailure("the free-running count saw fewer than four divider edges")
    measured = DIVIDE / float(np.mean(np.diff(edges[1:])))
    predicted = ends["fine0"] + fine * lsb
    print(f"deck_agreement_mhz = {abs(measured - predicted) / 1e6:.4f}")
    code = fine + (F_LO - measured) / lsb
    if not 2 <= code <= 253:
        raise BenchFailure(f"the count asks for fine code {code:.2f}, outside the bank")
    # The step runs keep the fraction at zero: the residual drift, under half an LSB, is the same in the +10 and
    # -10 ps runs and drops out of their difference.
    preset = (int(round(code)), 0)
    edge = count["rise_time"]
    print(f"fine_preset = {preset[0]}")
    print(f"fine_code_counted = {code:.3f}")
    print(f"divider_rise_ps = {edge * 1e12:.2f}")

    # Settling run, and the runs started in lock at +10 ps and -10 ps: four cycles open, ten closed in low gear
    first = edges[0]
    steps = OPEN_CYCLES + CLOSED_CYCLES + 1
    settle, plus, minus, model_plus, model_minus = parallel([
        (settling, (corner, parameters, (fine, frac), threshold, edge)),
        (transistor_run, (corner, "plus", coarse, preset, first - threshold - 10e-12, steps, CLOSE_AFTER, threshold)),
        (transistor_run, (corner, "minus", coarse, preset, first - threshold + 10e-12, steps, CLOSE_AFTER, threshold)),
        (model_step, (corner, "model_plus", parameters, preset, 10e-12, threshold, edge)),
        (model_step, (corner, "model_minus", parameters, preset, -10e-12, threshold, edge)),
    ])

    if settle["reversal_cycles"] is None or settle["reversal_cycles"] > REVERSAL_LIMIT:
        raise BenchFailure(f"the detector did not reverse within {REVERSAL_LIMIT} cycles of the zero crossing")
    if settle["recrossings"] < RECROSSINGS:
        raise BenchFailure(f"the offset recrossed zero {settle['recrossings']} times in the 32 cycles after the crossing")
    print(f"settle_start_ps = {settle['start_ps']:.3f}")
    print(f"settle_threshold_ps = {settle['threshold_ps']:.3f}")
    print(f"settle_cycles = {settle['crossing']}")
    print(f"recrossings = {settle['recrossings']}")
    print(f"wander_ps = {settle['wander_ps']:.3f}")

    bad = judge_cycles(plus, OPEN_CYCLES, CLOSED_CYCLES) + judge_cycles(minus, OPEN_CYCLES, CLOSED_CYCLES)
    slopes = [measure.correction_rate(run["offsets"][OPEN_CYCLES:OPEN_CYCLES + CLOSED_CYCLES]) for run in (plus, minus)]
    rate = 0.5 * (slopes[1] - slopes[0])
    model_rate = 0.5 * (model_minus - model_plus)
    print(f"start_plus_ps = {(plus['offsets'][OPEN_CYCLES] - threshold) * 1e12:.3f}")
    print(f"start_minus_ps = {(minus['offsets'][OPEN_CYCLES] - threshold) * 1e12:.3f}")
    print(f"bad_cycles = {bad}")
    print(f"correction_ps_per_cycle = {rate:.4f}")
    print(f"model_correction_ps_per_cycle = {model_rate:.4f}")
    print(f"step_mismatch_pct = {abs(rate - model_rate) / abs(model_rate) * 100:.2f}")
    record = {"corner": corner.name, "table": table, "parameters": parameters, "threshold_s": threshold,
              "settling": settle, "preset": preset,
              "plus_ps": ((plus["offsets"] - threshold) * 1e12).tolist(),
              "minus_ps": ((minus["offsets"] - threshold) * 1e12).tolist(),
              "plus_decisions": plus["decisions"].astype(int).tolist(),
              "minus_decisions": minus["decisions"].astype(int).tolist(),
              "counts": [plus["counts"], minus["counts"]]}
    (corner.folder / "loop.json").write_text(json.dumps(record, indent=1))
    print(f"run_minutes = {(time.time() - started) / 60:.2f}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["tuning", "loop"])
    parser.add_argument("--corner", default=None)
    arguments = parser.parse_args()
    here = Corner(arguments.corner)
    try:
        if arguments.bench == "tuning":
            tuning(here)
        else:
            loop(here)
    except (BenchFailure, ValueError) as failure:
        print(f"bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
