import measure
from decks import FINE_BITS, PROP, THERM, TMAX, BenchFailure, deck_head, ngspice, pwl, tail_lines

SETTLE = 1.5e-9                   # after a code step, before a window opens
LEAD = 30e-9                      # from the kick until the amplitude and the pinned nodes hold
KICK = 1e-3


def tank_instances():
    """The oscillator with every real load on its tank, as in pll_top, with its control lines as nodes."""
    return [
        "vvdd vdd 0 {vdd}",
        "iiref vdd iref 20u",
        "ven en 0 {vdd}",
        "xbias iref en ib_vco ib_div ib_c2c ib_buf vpin vdd 0 bias",
        "xcoil tankp tankn vdd coil_pi",
        "xcore tankp tankn ib_vco tail0 tail1 tail2 vdd 0 vco_core",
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


def tank_frequencies(corner, name, steps, window, lead=LEAD, settle=SETTLE):
    """Mean frequency in each step's window. The first step is held for the lead, every later one for its settle
    (one figure for all, or one a step) and the window."""
    settles = list(settle) if isinstance(settle, (list, tuple)) else [settle] * len(steps)
    if len(settles) != len(steps):
        raise ValueError(f"{len(settles)} settle times for {len(steps)} steps")
    starts, opens, closes, time_ = [], [], [], 0.0
    for index, wait in enumerate(settles):
        starts.append(time_)
        opens.append(lead if index == 0 else time_ + wait)
        closes.append(opens[-1] + window)
        time_ = closes[-1]
    time, difference = scheduled_run(corner, name, list(zip(starts, steps)), time_)
    edges = measure.crossings(time, difference, 0.0, "rise")
    found = []
    for index, (begin, end) in enumerate(zip(opens, closes)):
        inside = edges[(edges >= begin) & (edges < end)]
        if inside.size < 6:
            raise BenchFailure(f"{name}: step {index} has {inside.size} oscillator cycles in its window; the tank does not run")
        found.append((inside.size - 1) / (inside[-1] - inside[0]))
    return found


def control_sources(corner, schedule):
    """One source a control line, holding each scheduled level from its time (the first from t = 0, and so in
    the operating point)."""
    tail = tail_lines()
    names = THERM + ["b0", "b1"] + FINE_BITS + PROP + list(tail)
    return [pwl(name, name, [(start, (levels | tail)[name]) for start, levels in schedule], corner.vdd)
            for name in names]


def scheduled_deck(corner, schedule, stop, kick=KICK, extra=(), written=("v(tankp)-v(tankn)",)):
    """The tank with its real loads, its controls changing at the times of schedule ((time, line levels) pairs,
    the first at 0), and any extra source lines. A current kick (amperes for 100 ps) starts it, since an initial
    condition on a node held by the coil leaves KLU a singular matrix."""
    lines = deck_head(corner, "* tank frequency through a schedule of codes") + tank_instances()
    lines += control_sources(corner, schedule)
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


def scheduled_run(corner, name, schedule, stop, kick=KICK, extra=(), written=("v(tankp)-v(tankn)",)):
    """Time and the written tank voltages of a scheduled deck."""
    folder = corner.folder / name
    ngspice(corner, folder, scheduled_deck(corner, schedule, stop, kick, extra, written))
    return measure.read_wrdata(folder / "tank.txt", len(written), repeated="last")


def ac_deck(corner, codes, start, stop, points):
    """Small-signal differential impedance of the tank at its operating point, one sweep a code. The control
    sources are altered between sweeps, so the kit is loaded once for every code."""
    # Every code's operating point needs gmin stepping, so the direct Newton attempt is skipped to save its time.
    lines = deck_head(corner, "* tank impedance at its operating point", klu=False) + [".option noopiter"]
    lines += tank_instances()
    tail = tail_lines()
    lines += [f"v{name} {name} 0 {corner.vdd * level:.4f}" for name, level in (codes[0] | tail).items()]
    lines += ["iac tankn tankp dc 0 ac 1", ".control", "save tankp tankn"]
    for index, levels in enumerate(codes):
        lines += [f"alter v{name} dc = {corner.vdd * level:.4f}" for name, level in (levels | tail).items()]
        lines += [f"ac lin {points} {start:.6e} {stop:.6e}", f"wrdata ac{index}.txt v(tankp)-v(tankn)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ac_impedances(corner, name, codes, start, stop, points):
    """Frequency and complex differential impedance of every code's sweep."""
    folder = corner.folder / name
    for old in folder.glob("ac*.txt"):
        old.unlink()
    ngspice(corner, folder, ac_deck(corner, codes, start, stop, points))
    sweeps = []
    for index in range(len(codes)):
        frequency, real, imaginary = measure.read_wrdata(folder / f"ac{index}.txt", 2)
        if frequency.size != points:
            raise BenchFailure(f"{name}: sweep {index} has {frequency.size} points, expected {points}")
        sweeps.append((frequency, real + 1j * imaginary))
    return sweeps
