import json

import numpy as np

import measure
from decks import (FINE_BITS, ROOT, THERM, TMAX, BenchFailure, deck_head, coarse_lines, fine_lines, ngspice,
                   parallel, preset_codes, tail_lines)

BAND_ENDS = {"low": (63, 0), "high": (0, 255)}
STAGES = [("d2", "xdut.d2", 2), ("d4", "xdut.d4", 4), ("d8", "xdut.d8", 8), ("d16", "xdut.d16", 16),
          ("div32", "div32", 32), ("div64", "div64", 64)]
RELEASE = 2e-9                    # from the tank's start to div_rst falling; the swing holds within 2 ns
FIRST_EDGE = 1.5e-9               # the release to the first div64 edge, ripple through every stage at slow and cold
PERIODS = 2                       # whole div64 periods after the first edge, which follows the release and is not judged
# Below each band end's frequency at every corner and temperature, for the run's length
LOWEST_HZ = {"low": 4.15e9, "high": 4.8e9}


# DECK

def reset_source(releases, hold):
    """div_rst from the logic: high from the start, falling at each release and high again hold later, with 50 ps
    edges."""
    points = [(0.0, "{vdd}")]
    for index, release in enumerate(releases):
        points += [(release, "{vdd}"), (release + 50e-12, "0")]
        if index + 1 < len(releases):
            points += [(release + hold, "0"), (release + hold + 50e-12, "{vdd}")]
    return "vdivrst div_rst_src 0 pwl(" + " ".join(f"{time:.6e} {level}" for time, level in points) + ")"


def deck(corner, coarse, fine, tail, stop, releases=(RELEASE,), hold=0.0):
    """pll_top with the tank started from a small imbalance, every logic input at its level, the dividers held
    and then released through a kit buffer (at each release, held again hold after it), the reference held low,
    and the real loads on every output."""
    tails = tail_lines(tail)
    held = coarse_lines(coarse) | fine_lines(fine) | tails | {"en": 1, "amp_en": 0, "sel_low": 0, "sel_acq": 0}
    # KLU found this deck's operating point singular at 125 C with tt and ff transistors, through gmin stepping too.
    lines = deck_head(corner, "* divider chain counted in tank cycles, every analog block on transistors", klu=False)
    lines += [
        "vvdd vdd 0 {vdd}",
        "iiref vdd iref 20u",
        "vrefsrc refsrc 0 0",
        "rref refsrc ref 100",
        reset_source(releases, hold),
        "xdivrst div_rst div_rst_src vdd 0 sg13g2_buf_2",
    ]
    lines += [f"v{name} {name} 0 {level * corner.vdd:.4f}" for name, level in held.items()]
    lines += [
        "xdut ref iref en div_rst lo_p lo_n up sel_low sel_acq " + " ".join(FINE_BITS) + " " + " ".join(THERM)
        + " b0 b1 tail0 tail1 tail2 tail3 tail_en amp_en amp_low amp_high div32 div64 vdd 0 pll_top",
        "xlop lo_p 0 cap_cmim w=8.16u l=8.16u",
        "xlon lo_n 0 cap_cmim w=8.16u l=8.16u",
        *[f"xl{name} {name}_load {name} vdd 0 sg13g2_inv_1" for name in ("up", "amp_low", "amp_high", "div32", "div64")],
        f'.include "{ROOT / "spice" / "pll_top.sp"}"',
        ".ic v(xdut.tankp)={vdd+0.3} v(xdut.tankn)={vdd-0.3}",
        # The detector's flop has no reset here, so its state is set for the operating point.
        ".ic v(xdut.xpd.held)=0 v(xdut.xpd.held_n)={vdd}",
        ".control",
        "set wr_singlescale",
        "save xdut.tankp xdut.tankn xdut.rail div_rst " + " ".join(node for _, node, _ in STAGES),
        f"tran {TMAX:.6e} {stop:.6e} 0 {TMAX:.6e}",
        "wrdata run.txt v(xdut.tankp)-v(xdut.tankn) v(xdut.rail) v(div_rst) "
        + " ".join(f"v({node})" for _, node, _ in STAGES),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def stop_time(end):
    return RELEASE + FIRST_EDGE + (PERIODS + 0.1) * 64 / LOWEST_HZ[end]


# MEASUREMENT

def stage_periods(tank_edges, rises, nominal):
    """Tank cycles in each period between a stage's rising edges, and whether the last entry is a lower bound.
    Each edge is placed on the tank's cycle count, interpolated between the tank's rising edges, and a period is the
    rounded difference, so an edge that sits a few picoseconds either side of a tank edge does not read one cycle
    long and the next one short. The first period starts at the release, whose edge can come up to a cycle early or
    late, so it counts only when it is off by more than that. Where no edge has come for more than a period plus a
    cycle at the end of the run, those cycles stand as a lower bound. A run with no period to judge fails."""
    rises = rises[(rises >= tank_edges[0]) & (rises <= tank_edges[-1])]
    cycle = np.interp(rises, tank_edges, np.arange(tank_edges.size))
    counts = [int(count) for count in np.rint(np.diff(cycle))]
    judged = counts[1:]
    periods = judged + [count for count in counts[:1] if abs(count - nominal) > 1]
    overdue = int(tank_edges.size - 1 - (cycle[-1] if rises.size else 0))
    late = overdue > nominal + 1
    if late:
        periods.append(overdue)
    if not judged and not periods:
        raise BenchFailure(f"no whole period of a stage of {nominal} after the release; the run is too short")
    return periods, late


def count_stages(time, tank, stages, begin):
    """Each stage's periods in tank cycles after begin (stage_periods), its edges taken at the midpoint of the
    node's own swing there."""
    tank_edges = measure.crossings(time, tank, 0.0, "rise")
    tank_edges = tank_edges[tank_edges >= begin]
    if tank_edges.size < 10:
        raise BenchFailure(f"{tank_edges.size} tank cycles after the release; the tank does not run")
    after = time >= begin
    found = {}
    for (name, nominal), node in stages:
        level = 0.5 * (node[after].max() + node[after].min())
        rises = measure.crossings(time, node, level, "rise")
        found[name] = stage_periods(tank_edges, rises, nominal)
    return found, tank_edges


def worst_count(periods, nominal):
    """The period farthest from the nominal count; the later one where two are equally far."""
    return max(reversed(periods), key=lambda count: abs(count - nominal))


# BENCH

def band_end(corner, name, coarse, fine, tail):
    folder = corner.folder / "dividers" / name
    ngspice(corner, folder, deck(corner, coarse, fine, tail, stop_time(name)))
    time, tank, rail, _, *nodes = measure.read_wrdata(folder / "run.txt", 3 + len(STAGES))
    found, tank_edges = count_stages(time, tank, [((stage, nominal), node) for (stage, _, nominal), node
                                                  in zip(STAGES, nodes)], RELEASE)
    window = (tank_edges[-1] - tank_edges[0]) / (tank_edges.size - 1)
    rail_v = float(np.mean(rail[time >= RELEASE]))
    return found, 1 / window, rail_v


def dividers(corner):
    tail = preset_codes(corner)[0]
    results = parallel([(band_end, (corner, name, coarse, fine, tail)) for name, (coarse, fine) in BAND_ENDS.items()])
    print(f"tail code {tail}, corner {corner.name} at {corner.vdd} V and {corner.temp:g} C")
    for (name, (coarse, fine)), (found, hz, rail_v) in zip(BAND_ENDS.items(), results):
        print(f"band end {name}: coarse {coarse}, fine {fine}, {hz / 1e9:.4f} GHz, clock rail {rail_v:.3f} V")
        for stage, _, nominal in STAGES:
            periods, late = found[stage]
            shown = " ".join(str(count) for count in (periods[:-1] if late else periods))
            shown += f" no edge within the last {periods[-1]}" if late else ""
            print(f"  {stage} periods in tank cycles: {shown}")
        print(f"rail_v = {rail_v:.4f}")
        for stage, _, nominal in STAGES:
            print(f"{stage}_cycles = {worst_count(found[stage][0], nominal)}")


# RESTART

RESTART_FIRST = 2e-9              # the first release, after the tank's start
RESTART_SPACING = 3.2e-9          # between releases: the first div32 edge, then reset again before the next
RESTART_HOLD = 2e-9               # from a release to div_rst high again, after the latest first edge at slow
RESTART_PHASES = 8                # releases a quarter oscillator cycle apart over one d2 period


def first_edges(time, tank, reset, d2, div32, vdd):
    """For each release (div_rst falling through vdd/2): the release time, the oscillator cycles from it to the
    next rising d2 edge and to the first div32 rising edge before div_rst rises again, on the tank's interpolated
    cycle count."""
    tank_edges = measure.crossings(time, tank, 0.0, "rise")
    releases = measure.crossings(time, reset, vdd / 2, "fall")
    holds = measure.crossings(time, reset, vdd / 2, "rise")
    halves = measure.crossings(time, d2, vdd / 2, "rise")
    rises = measure.crossings(time, div32, vdd / 2, "rise")
    if tank_edges.size < 10 or releases.size == 0:
        raise BenchFailure("the tank does not run or div_rst never falls")
    found = []
    for release in releases:
        later = holds[holds > release]
        end = later[0] if later.size else time[-1]
        inside = rises[(rises > release) & (rises < end)]
        following = halves[halves > release]
        if inside.size == 0:
            raise BenchFailure(f"no div32 edge between the release at {release * 1e9:.3f} ns and {end * 1e9:.3f} ns")
        if following.size == 0:
            raise BenchFailure(f"no d2 edge after the release at {release * 1e9:.3f} ns")
        if not (tank_edges[0] <= release and max(inside[0], following[0]) <= tank_edges[-1]):
            raise BenchFailure(f"the release at {release * 1e9:.3f} ns is outside the tank's run")
        cycles = np.interp([release, following[0], inside[0]], tank_edges, np.arange(tank_edges.size))
        found.append((float(release), float(cycles[1] - cycles[0]), float(cycles[2] - cycles[0])))
    return found


def restart_fit(found):
    """The model's restart: the first div32 edge comes restart + phase oscillator cycles after the release, where
    phase (0 to 2) is the release's place in the d2 period counted from the release that the chain takes at its
    earliest, setup cycles before a d2 edge. Only the releases on either side of the setup tell it, so it is tried
    halfway between each neighbouring pair, and the one that leaves the smallest worst error is kept."""
    to_d2 = np.array([edge for _, edge, _ in found])
    first = np.array([cycles for _, _, cycles in found])
    ordered = np.sort(np.mod(to_d2, 2.0))
    gaps = np.diff(np.r_[ordered, ordered[0] + 2.0])
    best = None
    for setup in np.mod(ordered + gaps / 2, 2.0):
        phase = np.mod(to_d2 - setup, 2.0)
        restart = float(np.mean(first - phase))
        error = first - restart - phase
        if best is None or np.max(np.abs(error)) < np.max(np.abs(best[3])) - 1e-9:
            best = (restart, float(setup), phase, error)
    return best


def restart(corner):
    """The first div32 edge after each release, and the model's restart fitted to the releases over a d2 period,
    with its error at each release."""
    tail, coarse, fine, aim_hz = preset_codes(corner)
    spacing = (2 * round(RESTART_SPACING * aim_hz / 2) + 2.0 / RESTART_PHASES) / aim_hz
    releases = [RESTART_FIRST + index * spacing for index in range(RESTART_PHASES)]
    folder = corner.folder / "restart"
    ngspice(corner, folder, deck(corner, coarse, fine, tail, releases[-1] + RESTART_SPACING, releases,
                                 RESTART_HOLD))
    time, tank, _, reset, *nodes = measure.read_wrdata(folder / "run.txt", 3 + len(STAGES))
    names = [name for name, _, _ in STAGES]
    found = first_edges(time, tank, reset, nodes[names.index("d2")], nodes[names.index("div32")], corner.vdd)
    if len(found) != RESTART_PHASES:
        raise BenchFailure(f"{len(found)} releases seen, {RESTART_PHASES} in the deck")
    restart_cycles, setup, phases, errors = restart_fit(found)
    (folder / "restart.json").write_text(json.dumps({"corner": corner.name, "restart_cycles": restart_cycles,
                                                     "setup_cycles": setup, "releases": found}, indent=1))
    print(f"codes: coarse {coarse}, fine {fine}, tail {tail}")
    for (release, to_d2, cycles), phase, error in zip(found, phases, errors):
        print(f"release at {release * 1e9:.3f} ns, {to_d2:.2f} cycles before a d2 edge: first div32 edge "
              f"{cycles:.2f} oscillator cycles later, model {restart_cycles + phase:.2f}")
        print(f"first_edge_cycles = {cycles:.3f}")
        print(f"first_edge_error_cycles = {error:.3f}")
    print(f"setup_cycles = {setup:.3f}")
    print(f"restart_cycles = {restart_cycles:.3f}")
    return {"restart_cycles": restart_cycles, "setup_cycles": setup}
