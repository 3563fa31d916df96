import numpy as np

import measure
from decks import F_REF, PROP, BenchFailure, deck_head, ngspice

SWEEP = 12e-12                    # the divider edge walks from +SWEEP to -SWEEP around the reference edge


def detector_threshold(corner):
    """Sweep the divider edge through the reference edge at 1 ps a cycle and find where the decision flips."""
    period, delay = 1 / F_REF, 2e-9
    cycles = int(round(2 * SWEEP / 1e-12))
    lines = deck_head(corner, "* detector threshold sweep")
    lines += [
        "vvdd vdd 0 {vdd}",
        f"vrefsrc refsrc 0 pulse(0 {{vdd}} {delay:.6e} 50p 50p {period / 2 - 50e-12:.6e} {period:.9e})",
        "rref refsrc ref 100",
        # The divider edge comes 1 ps earlier each cycle, from SWEEP late.
        f"vdivsrc divsrc 0 pulse({{vdd}} 0 {delay + SWEEP - 20e-12:.6e} 40p 40p {period / 2 - 40e-12:.6e} {period - 1e-12:.9e})",
        "xdinv div divsrc vdd 0 sg13g2_inv_2",
        "xpd ref div sel_low sel_acq up pla plb paa pab vdd 0 bbpd",
        "vsl sel_low 0 {vdd}",
        "vsa sel_acq 0 0",
        *[f"xl{name} {name}_load {name} vdd 0 sg13g2_inv_1" for name in PROP],
        ".control",
        "set wr_singlescale",
        "save ref div up",
        f"tran 2p {delay + (cycles + 0.5) * period:.6e} 0 5p",
        "wrdata sweep.txt v(ref) v(div) v(up)",
        ".endc",
        ".end",
    ]
    folder = corner.folder / "threshold"
    ngspice(corner, folder, "\n".join(lines) + "\n")
    time, ref, div, up = measure.read_wrdata(folder / "sweep.txt", 3)
    return threshold_from(pin_offsets(time, ref, div, up, corner.vdd))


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
