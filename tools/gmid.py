#!/usr/bin/env python3
import csv
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import measure  # noqa: E402

TABLES = ROOT / "build" / "tables"
CORNERS = ("tt", "slow", "fast")

# device, polarity, lengths in um, highest VGS
DEVICES = (
    ("sg13_lv_nmos", 1, (0.13, 0.5, 1.0), 1.2),
    ("sg13_lv_pmos", -1, (0.13, 0.5, 1.0), 1.2),
    ("sg13_hv_nmos", 1, (0.45, 0.5, 1.0), 1.8),
)
WIDTH = 1.0  # um
VDS = 0.6
VGS_STEP = 0.005
QUANTITIES = ("ids", "gm", "cgg", "cgsol", "cgdol")
GM_ID_TARGETS = (10.0, 15.0)

CELLS = ("sg13g2_inv_1", "sg13g2_inv_4")
LOADS = (5, 10, 20, 30, 40, 50)  # fF
PERIOD = 2e-9


# DECKS

def instance(device, index):
    return f"x{device.split('_', 1)[1]}{index}"


def operating_point(device, index, quantity):
    return f"@n.{instance(device, index)}.n{device}[{quantity}]"


def sweep_deck():
    lines = ["* gm/ID sweep at fixed drain bias", ".include corner.inc", ""]
    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    for device, polarity, lengths, vgs_max in DEVICES:
        name = device.split("_", 1)[1]
        lines.append(f"vd_{name} d_{name} 0 {polarity * VDS}")
        lines.append(f"vg_{name} g_{name} 0 0")
        vectors = []
        for index, length in enumerate(lengths):
            lines.append(f"{instance(device, index)} d_{name} g_{name} 0 0 {device} w={WIDTH}u l={length}u ng=1")
            vectors += [operating_point(device, index, quantity) for quantity in QUANTITIES]
        lines.append("")

        # The PMOS gate is swept upward from -VGS to 0 so the scale increases.
        start, stop = (0.0, vgs_max) if polarity > 0 else (-vgs_max, 0.0)
        control.append(f"save {' '.join(vectors)}")
        control.append(f"dc vg_{name} {start} {stop} {VGS_STEP}")
        control.append(f"wrdata {name}.txt {' '.join(vectors)}")
    control += ["quit", ".endc"]
    return "\n".join(lines + control + [".end", ""])


def inverter_deck():
    lines = [
        "* inverter delay against load",
        ".include corner.inc",
        ".option method=trap",
        "",
        "vdd vdd 0 {vdd}",
        f"vin in 0 pulse(0 {{vdd}} 0.2n 30p 30p {PERIOD / 2 - 30e-12:.4g} {PERIOD:.4g})",
    ]
    vectors = []
    for cell in CELLS:
        for load in LOADS:
            tag = f"{cell.rsplit('_', 1)[1]}_{load}"

            # Each inverter is driven by its own copy, so its input edge is a real one.
            lines.append(f"xdrive_{tag} a_{tag} in vdd 0 {cell}")
            lines.append(f"xdut_{tag} y_{tag} a_{tag} vdd 0 {cell}")
            lines.append(f"cload_{tag} y_{tag} 0 {load}f")
            vectors += [f"v(a_{tag})", f"v(y_{tag})"]
    control = [
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1p {2.1 * PERIOD:.4g} 0 1p",
        f"wrdata inverter.txt {' '.join(vectors)}",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines + control)


def run(deck, corner):
    folder = TABLES / corner / deck.stem
    folder.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(
        [str(ROOT / "tools" / "run_deck"), str(deck), corner],
        env={**os.environ, "RUN_DIR": str(folder)},
        capture_output=True,
        text=True,
    )
    if result.returncode != 0:
        raise RuntimeError(f"{deck.name} at {corner} failed:\n{result.stdout}{result.stderr}")
    return folder


def supply(corner):
    text = (ROOT / "bench" / "corners" / f"{corner}.inc").read_text()
    match = re.search(r"^\.param\s+vdd\s*=\s*([0-9.]+)", text, re.MULTILINE)
    if not match:
        raise RuntimeError(f"no vdd in {corner}.inc")
    return float(match.group(1))


# TABLES

def device_table(folder, corner):
    rows = []
    for device, polarity, lengths, _ in DEVICES:
        name = device.split("_", 1)[1]
        vectors = [operating_point(device, index, quantity)
                   for index in range(len(lengths)) for quantity in QUANTITIES]
        sweep, *columns = measure.read_wrdata(folder / f"{name}.txt", vectors)
        vgs = polarity * sweep
        order = np.argsort(vgs)
        for index, length in enumerate(lengths):
            ids, gm, cgg, cgsol, cgdol = (np.abs(column[order]) for column in
                                          columns[index * len(QUANTITIES):(index + 1) * len(QUANTITIES)])
            ft = gm / (2 * math.pi * (cgg + cgsol + cgdol))
            for point in range(len(order)):
                rows.append({
                    "corner": corner, "device": device, "l_um": length, "vgs_v": round(vgs[order][point], 4),
                    "id_per_w_ua_um": ids[point] / WIDTH * 1e6, "gm_id_per_v": gm[point] / ids[point],
                    "ft_ghz": ft[point] / 1e9,
                })
    return rows


def inverter_table(folder, corner):
    vectors = [f"v({node}_{cell.rsplit('_', 1)[1]}_{load})"
               for cell in CELLS for load in LOADS for node in ("a", "y")]
    time, *columns = measure.read_wrdata(folder / "inverter.txt", vectors)
    half = supply(corner) / 2
    window = time > 1.05 * PERIOD
    rows = []
    for position, (cell, load) in enumerate((cell, load) for cell in CELLS for load in LOADS):
        a = columns[2 * position][window]
        y = columns[2 * position + 1][window]
        t = time[window]
        a_rise, a_fall = measure.crossings(t, a, half, "rise"), measure.crossings(t, a, half, "fall")
        y_rise, y_fall = measure.crossings(t, y, half, "rise"), measure.crossings(t, y, half, "fall")
        if not (len(a_rise) == len(a_fall) == len(y_rise) == len(y_fall) == 1):
            raise RuntimeError(f"{cell} {load} fF at {corner}: expected one edge of each kind")
        falling = y_fall[0] - a_rise[0]
        rising = y_rise[0] - a_fall[0]
        if not (0 < falling < PERIOD / 2 and 0 < rising < PERIOD / 2):
            raise RuntimeError(f"{cell} {load} fF at {corner}: output edge before its input edge")
        rows.append({
            "corner": corner, "cell": cell, "load_ff": load, "tphl_ps": falling * 1e12,
            "tplh_ps": rising * 1e12, "tpd_ps": (falling + rising) / 2 * 1e12,
        })
    return rows


def density_at(rows, device, length, corner, target):
    """ID/W where gm/ID falls to target on the strong-inversion side of its peak."""
    points = [row for row in rows if row["device"] == device and row["l_um"] == length and row["corner"] == corner]
    gm_id = np.array([row["gm_id_per_v"] for row in points])
    density = np.array([row["id_per_w_ua_um"] for row in points])
    peak = int(np.argmax(gm_id))
    below = np.nonzero(gm_id[peak:] <= target)[0]
    if gm_id[peak] < target or below.size == 0:
        return math.nan
    upper = peak + int(below[0])
    lower = upper - 1
    fraction = (gm_id[lower] - target) / (gm_id[lower] - gm_id[upper])
    return math.exp(math.log(density[lower]) + fraction * math.log(density[upper] / density[lower]))


def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


# MAIN

def main():
    decks = TABLES / "decks"
    decks.mkdir(parents=True, exist_ok=True)
    sweep = decks / "gmid_sweep.sp"
    inverter = decks / "inverter_delay.sp"
    sweep.write_text(sweep_deck())
    inverter.write_text(inverter_deck())

    device_rows, inverter_rows = [], []
    for corner in CORNERS:
        device_rows += device_table(run(sweep, corner), corner)
        inverter_rows += inverter_table(run(inverter, corner), corner)
    write_csv(TABLES / "gmid.csv", device_rows)
    write_csv(TABLES / "inverter_delay.csv", inverter_rows)

    print("ID/W in uA/um at gm/ID = 10 and 15 per volt (VDS 0.6 V)")
    print(f"{'device':14} {'L um':>5} " + " ".join(f"{corner + ' 10':>9} {corner + ' 15':>9}" for corner in CORNERS))
    for device, _, lengths, _ in DEVICES:
        for length in lengths:
            values = [density_at(device_rows, device, length, corner, target)
                      for corner in CORNERS for target in GM_ID_TARGETS]
            print(f"{device:14} {length:5.2f} " + " ".join(f"{value:9.3g}" for value in values))

    print()
    print("Inverter delay in ps, mean of rise and fall at VDD/2")
    print(f"{'cell':14} {'load fF':>7} " + " ".join(f"{corner:>7}" for corner in CORNERS))
    for cell in CELLS:
        for load in LOADS:
            values = [row["tpd_ps"] for corner in CORNERS for row in inverter_rows
                      if row["cell"] == cell and row["load_ff"] == load and row["corner"] == corner]
            print(f"{cell:14} {load:7d} " + " ".join(f"{value:7.1f}" for value in values))


if __name__ == "__main__":
    main()
