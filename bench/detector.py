import numpy as np

import measure
from decks import F_REF, PROP, BenchFailure, deck_head, ngspice

SWEEP = (10e-12, -60e-12)         # the divider edge walks through this span around the reference edge
WALK = 2e-12                      # per reference cycle, so the flip point is known to 1 ps
CENTRED_SPAN = 16e-12             # either side of a known flip point, for the hysteresis and the table's age
CLOCK_TO_OUTPUT = 114e-12         # from the clock source to the stage output at the detector pin


def detector_threshold(corner, centre=None):
    """Sweep the divider edge through the reference edge at 2 ps a cycle and find where the decision flips. The
    divider edge comes from a TSPC stage with the loads it has in the loop (the div64 stage's buffer, the capacitor
    and the wire), and the reference through the loop's 100 ohm source, so that the edges have their own shapes.
    The stage's delay moves by tens of picoseconds across the corners, so a short first run measures it and the
    sweep is aligned to it.
    With a centre (the flip point of the loop-codes table) the sweep spans only CENTRED_SPAN either side of it."""
    sweep = SWEEP if centre is None else (centre + CENTRED_SPAN, centre - CENTRED_SPAN)
    _, offsets, _ = sweep_edges(corner, "threshold_align", 3, 0.0, sweep)
    shift = offsets[-1] - (sweep[0] - (offsets.size - 1) * WALK)
    edges = sweep_edges(corner, "threshold", int(round((sweep[0] - sweep[1]) / WALK)) + 1, shift, sweep)
    try:
        return threshold_from(edges)
    except BenchFailure as failure:
        if centre is None:
            raise
        raise BenchFailure(f"{failure} within {CENTRED_SPAN * 1e12:.0f} ps of the table's {centre * 1e12:.2f} ps; "
                           "make loop-codes renews the table") from None


def sweep_edges(corner, name, cycles, shift, sweep=SWEEP):
    """Reference edges, divider offsets and decisions of a sweep whose divider runs shift later than planned."""
    period = 1 / F_REF
    delay = 2e-9 + period
    clock = (period - WALK) / 2
    first_clock = delay - 2 * clock + sweep[0] - CLOCK_TO_OUTPUT - shift
    lines = deck_head(corner, "* detector threshold sweep")
    lines += [
        "vvdd vdd 0 {vdd}",
        f"vrefsrc refsrc 0 pulse(0 {{vdd}} {delay:.6e} 50p 50p {period / 2 - 50e-12:.6e} {period:.9e})",
        "rref refsrc ref 100",
        # The stage leaves reset just before the clock's first rising edge and then toggles on every rising
        # clock edge, so each rising output edge comes WALK earlier in its reference cycle than the one before.
        # The first edge after reset is early, so the sweep starts one reference cycle later.
        f"vclksrc clksrc 0 pulse({{vdd}} 0 {first_clock:.6e} 30p 30p {clock / 2 - 30e-12:.6e} {clock:.9e})",
        "xclk clk clksrc vdd 0 sg13g2_inv_2",
        f"vrst rst 0 pwl(0 {{vdd}} {first_clock - 0.3 * clock:.6e} {{vdd}} {first_clock - 0.3 * clock + 30e-12:.6e} 0)",
        "xstage clk rst div vdd 0 tspc_div2",
        "xclk64 clk64 div vdd 0 sg13g2_buf_1",
        "xnext clk64 rst div64 vdd 0 tspc_div2",
        "xcd32 div 0 cap_cmim w=1.7u l=1.7u",
        "xwire div 0 cparasitic c=5f",
        "xwclk64 clk64 0 cparasitic c=1f",
        "xpd ref div sel_low sel_acq up pla plb paa pab vdd 0 bbpd",
        "vsl sel_low 0 {vdd}",
        "vsa sel_acq 0 0",
        *[f"xl{half} {half}_load {half} vdd 0 sg13g2_inv_1" for half in PROP],
        ".control",
        "set wr_singlescale",
        "save ref div up",
        f"tran 2p {delay + (cycles + 0.5) * period:.6e} 0 5p",
        "wrdata sweep.txt v(ref) v(div) v(up)",
        ".endc",
        ".end",
    ]
    folder = corner.folder / name
    ngspice(corner, folder, "\n".join(lines) + "\n")
    time, ref, div, up = measure.read_wrdata(folder / "sweep.txt", 3, repeated="last")
    return pin_offsets(time, ref, div, up, corner.vdd, start=delay - period / 2)


def pin_offsets(time, ref, div, up, vdd, start=None):
    """For each reference edge: the divider-minus-reference offset at the detector pins and the decision taken."""
    half = vdd / 2
    ref_edges = measure.crossings(time, ref, half, "rise")
    div_edges = measure.crossings(time, div, half, "rise")
    if start is not None:
        ref_edges = ref_edges[ref_edges >= start]
        div_edges = div_edges[div_edges >= start - 2e-9]
    if ref_edges.size < 2 or div_edges.size < 1:
        raise BenchFailure(f"{ref_edges.size} reference and {div_edges.size} divider edges; the run has no cycles to judge")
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
