import re

import numpy as np

import measure
from decks import F_REF, PROP, ROOT, BenchFailure, deck_head, ngspice, preset_threshold
from detector import pin_offsets

TOP = ROOT / "spice" / "pll_top.sp"
FIRST = 0.5e-9                    # first reference edge
READ_AT = FIRST + 1.45 / F_REF    # the second cycle's decision, after its retiming
STEP, MAXSTEP = 2e-12, 5e-12      # as the loop's own threshold deck
SKEW = -9.5e-12                   # pin offset less source offset at tt, to aim the bracket from the table
SLEW = 40e-12                     # source edges ahead of the driving inverters
PRESET = 20e-12                   # beyond the bracket, so the first cycle always decides the opposite way
BRACKET = 64e-12                  # bisection span either side of the table's flip point
STEPS = 8                         # 0.5 ps bracket at the end
# Divider edges about the flip point, one a reference cycle: runs of the same sign, then every cycle reversed,
# which is where the hysteresis towards the previous decision is largest.
PLACED = (2, 2, 2, -2, -2, -2, 2, -2, 2, -2)
SKEW_SPREAD = 0.5e-12             # the placed offsets at the pins must follow the plan this closely


# TOP WIRING

def top_detector(text):
    """The detector's instance line in the analog top, with its nodes, so that the bench drives the pins as the
    top wires them."""
    body = re.search(r"^\.subckt\s+pll_top\b(.*?)^\.ends\b", text, re.M | re.S | re.I)
    if not body:
        raise BenchFailure("the analog top has no pll_top subcircuit")
    lines = [line.split() for line in body[1].splitlines() if line[:1].lower() == "x"]
    found = [words for words in lines if words[-1].lower() == "bbpd"]
    if len(found) != 1:
        raise BenchFailure(f"the analog top holds {len(found)} detector instances, expected one")
    nodes = found[0][1:-1]
    if len(nodes) != 11 or not {"ref", "div32"} <= set(nodes):
        raise BenchFailure(f"the detector in the analog top is wired to {nodes}, not to ref and div32")
    return nodes


# DECK

def edge_pairs(node, starts):
    """PWL corners of a source that falls at each start and rises half a reference period later."""
    half, period = SLEW / 2, 1 / F_REF
    points = []
    for start in starts:
        points += [f"{{{start}-{half:.4g}}} {{vdd}}", f"{{{start}+{half:.4g}}} 0",
                   f"{{{start}+{period / 2 - half:.6e}}} 0", f"{{{start}+{period / 2 + half:.6e}}} {{vdd}}"]
    return f"v{node} {node}src 0 pwl(0 {{vdd}} " + " ".join(points) + ")"


def bisection_run(target):
    """Control lines of one two-cycle run whose read lands in target. A failed read leaves the -1 it started
    from, and counts as a failure, since a low output can read a few nanovolts below zero."""
    return [
        "  reset",
        f"  tran {STEP:.0e} {READ_AT + 0.1e-9:.6e} 0 {MAXSTEP:.0e}",
        "  let upv = -1",
        f"  meas tran upv find v(up) at={READ_AT:.6e}",
        "  set run = $curplot",
        "  setplot const",
        f"  let {target} = {{$run}}.upv",
        "  destroy $run",
        f"  if {target} lt -0.5",
        "    let failures = failures + 1",
        "  end",
    ]


def detector_deck(corner, nodes, guess):
    period = 1 / F_REF
    cycles = len(PLACED)
    references = [f"{FIRST + index * period:.6e}" for index in range(cycles)]
    dividers = [f"{FIRST + index * period:.6e}+d{index}" for index in range(cycles)]
    stop = FIRST + (cycles - 0.05) * period
    wiring = {"vss": "0"}
    instance = "xpd " + " ".join(wiring.get(node, node) for node in nodes) + " bbpd"
    # Every reset needs gmin stepping for its operating point, so the direct Newton attempt is skipped
    lines = deck_head(corner, "* detector decisions about its flip point") + [".option noopiter"]
    lines += [
        ".param " + " ".join(f"d{index}=0" for index in range(cycles)),
        "vvdd vdd 0 {vdd}",
        "vaux vaux 0 {vdd}",
        edge_pairs("ref", references),
        edge_pairs("div32", dividers),
        "xdrvref ref refsrc vaux 0 sg13g2_inv_1",
        "xdrvdiv div32 div32src vaux 0 sg13g2_inv_1",
        instance,
        "vsl sel_low 0 {vdd}",
        "vsa sel_acq 0 0",
        # LOADS
        # div32 carries its wire but not the div64 stage, whose clock load changes with its state and moved
        # every other divider edge by 3.6 ps at tt, against a bisection that sees only one parity.
        "xwd32 div32 0 cparasitic c=5f",
        "xwup up 0 cparasitic c=3f",
        "xlup up_b up vdd 0 sg13g2_inv_1",
        *[f"xw{half} {half} 0 cparasitic c=4f" for half in PROP],
        *[f"xl{half} {half}_b {half} vdd 0 sg13g2_inv_1" for half in PROP],
        ".control",
        "set wr_singlescale",
        "save ref div32 up",
        "let failures = 0",
        "let vmid = 0.5 * @vvdd[dc]",
        f"let guess = {guess:.4e}",
        f"let bracket = {BRACKET:.4e}",
        f"let preset = {BRACKET + PRESET:.4e}",
        "let reads = vector(2)",
        "let flips = vector(2)",
        # Two cycles a run: the first presets a decision, the second is read after its retiming. Side 0
        # presets with an early edge and side 1 with a late one, and each side first reads the far end.
        "let side = 0",
        "while side lt 2",
        "  let direction = 2 * side - 1",
        "  let dpre = guess + direction * preset",
        "  let dtest = guess - direction * bracket",
        "  alterparam d0 = $&dpre",
        "  alterparam d1 = $&dtest",
        *bisection_run("reads[side]"),
        "  let side = side + 1",
        "end",
        "let endearly = reads[1]",
        "let endlate = reads[0]",
        "echo ends $&endearly $&endlate",
        "let highlate = reads[0] gt vmid",
        "let side = 0",
        "while side lt 2",
        "  let dpre = guess + (2 * side - 1) * preset",
        "  alterparam d0 = $&dpre",
        "  let lo = guess - bracket",
        "  let hi = guess + bracket",
        "  let step = 0",
        f"  while step lt {STEPS}",
        "    let mid = (lo + hi) / 2",
        "    alterparam d1 = $&mid",
        *["  " + line for line in bisection_run("upc")],
        "    if (upc gt vmid) eq highlate",
        "      let hi = mid",
        "    else",
        "      let lo = mid",
        "    end",
        "    let step = step + 1",
        "  end",
        "  let flips[side] = (lo + hi) / 2",
        "  echo flip $&side $&lo $&hi",
        "  let side = side + 1",
        "end",
        "let centre = mean(flips)",
    ]
    for index, offset in enumerate(PLACED):
        lines += [f"let placed = centre + {offset * 1e-12:.4e}", f"alterparam d{index} = $&placed"]
    lines += [
        "reset",
        f"tran {STEP:.0e} {stop:.6e} 0 {MAXSTEP:.0e}",
        "wrdata placed.txt v(ref) v(div32) v(up)",
        "setplot const",
        "echo centre $&centre",
        "echo failures $&failures",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# READING

def read_log(log):
    """End decisions, both flip points, the centre and the failed measures that the deck printed."""
    ends = re.findall(r"^ends (\S+) (\S+)\s*$", log, re.M)
    flips = re.findall(r"^flip ([01]) (\S+) (\S+)\s*$", log, re.M)
    centre = re.findall(r"^centre (\S+)\s*$", log, re.M)
    failures = re.findall(r"^failures (\S+)\s*$", log, re.M)
    if len(ends) != 1 or len(flips) != 2 or len(centre) != 1 or len(failures) != 1:
        raise BenchFailure(f"the deck printed {len(ends)} end reads, {len(flips)} flip points, {len(centre)} centres "
                           f"and {len(failures)} failure counts")
    if int(float(failures[0])) != 0:
        raise BenchFailure(f"{int(float(failures[0]))} measures of the detector's output failed")
    low, high = (float(value) for value in ends[0])
    sides = {int(side): 0.5 * (float(lo) + float(hi)) for side, lo, hi in flips}
    if set(sides) != {0, 1}:
        raise BenchFailure("the deck printed one side's flip point twice")
    return low, high, sides, float(centre[0])


def wrong_signs(offsets, decisions, placed=PLACED):
    """Wrong-sign decisions of the placed cycles, where a divider edge later than the flip point must read up, and
    the pins' offset less the plan. The placed cycles are the last len(placed) reference edges read, and their
    offsets at the pins must step as planned."""
    offsets = np.asarray(offsets, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    planned = np.asarray(placed, dtype=float) * 1e-12
    if offsets.size < planned.size or decisions.size != offsets.size:
        raise BenchFailure(f"{offsets.size} cycles read with {decisions.size} decisions for {planned.size} placed edges")
    skew = offsets[-planned.size:] - planned
    if np.ptp(skew) > SKEW_SPREAD:
        raise BenchFailure(f"the placed divider edges reached the pins {np.ptp(skew) * 1e12:.2f} ps off their plan")
    return int(np.count_nonzero(decisions[-planned.size:] != (planned > 0))), float(np.median(skew))


# BENCH

def detector(corner):
    nodes = top_detector(TOP.read_text())
    folder = corner.folder / "detector"
    for old in folder.glob("placed.txt"):
        old.unlink()
    guess = preset_threshold(corner) - SKEW
    log = ngspice(corner, folder, detector_deck(corner, nodes, guess))
    low, high, sides, centre = read_log(log)
    half = corner.vdd / 2
    if (low > half) == (high > half):
        raise BenchFailure(f"the detector read the same {BRACKET * 1e12:.0f} ps either side of the table's flip point: "
                           "it does not resolve the divider edge there, or make loop-codes must renew the table")
    time, ref, div, up = measure.read_wrdata(folder / "placed.txt", 3, repeated="last")
    _, offsets, decisions = pin_offsets(time, ref, div, up, corner.vdd, start=FIRST - 0.5e-9)
    wrong, skew = wrong_signs(offsets, decisions)
    print(f"flip_point_ps = {(centre + skew) * 1e12:.3f}")
    print(f"hysteresis_ps = {(sides[1] - sides[0]) * 1e12:.3f}")
    print(f"placed_decisions = {len(PLACED)}")
    print(f"wrong_sign_decisions = {wrong}")
