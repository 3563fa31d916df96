import numpy as np

import measure
from decks import (FINE_BITS, PROP, THERM, TMAX, BenchFailure, deck_head, ngspice, pwl, tail_lines)

SETTLE = 1.5e-9                   # after a code step, before a window opens
LEAD = 30e-9                      # from the kick until the amplitude and the pinned nodes hold


def tank_instances():
    """The oscillator with every real load on its tank, as in pll_top, with its control lines as nodes."""
    return [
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


def tank_deck(corner, steps, window, lead, settle=SETTLE):
    """The tank with its real loads, its controls stepping through steps (one dict of line levels each).
    Every source holds its first level in the operating point, so the deck starts with the codes applied."""
    span = settle + window
    lines = deck_head(corner, "* tank frequency at stepped codes") + tank_instances()
    tail = tail_lines()
    names = THERM + ["b0", "b1"] + FINE_BITS + PROP + list(tail)
    for name in names:
        lines.append(pwl(name, name, [(lead * bool(index) + index * span, (step | tail)[name])
                                      for index, step in enumerate(steps)], corner.vdd))
    stop = lead + len(steps) * span
    lines += [
        # A current kick, since an initial condition on a node held by the coil leaves KLU a singular matrix
        "ikick tankp tankn pulse(0 1m 0.1n 20p 20p 100p 1)",
        ".control",
        "set wr_singlescale",
        "save tankp tankn",
        f"tran {TMAX:.6e} {stop:.6e} 0 {TMAX:.6e}",
        "wrdata tank.txt v(tankp)-v(tankn)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def tank_frequencies(corner, name, steps, window, lead=LEAD, settle=SETTLE):
    """Mean frequency in each step's window."""
    folder = corner.folder / name
    ngspice(corner, folder, tank_deck(corner, steps, window, lead, settle))
    time, difference = measure.read_wrdata(folder / "tank.txt", 1)
    edges = measure.crossings(time, difference, 0.0, "rise")
    span = settle + window
    found = []
    for index in range(len(steps)):
        inside = edges[(edges >= lead + index * span + settle) & (edges < lead + (index + 1) * span)]
        if inside.size < 6:
            raise BenchFailure(f"{name}: step {index} has {inside.size} oscillator cycles in its window; the tank does not run")
        found.append((inside.size - 1) / (inside[-1] - inside[0]))
    return found


def interleaved(corner, name, reference, changes, window, lead=LEAD):
    """Each changed state between two runs of the reference state. Returns each change's rise over the mean of
    its two neighbours, the reference reads, and the drift residual: the largest difference between neighbouring
    reference reads, which bounds what the interleaving cannot take out."""
    steps = [reference]
    for change in changes:
        steps += [change, reference]
    found = tank_frequencies(corner, name, steps, window, lead)
    references = np.array(found[0::2])
    rises = [found[2 * index + 1] - 0.5 * (found[2 * index] + found[2 * index + 2]) for index in range(len(changes))]
    residual = float(np.max(np.abs(np.diff(references))))
    return rises, references.tolist(), residual
