import json
import os
import re
from pathlib import Path

import numpy as np

from decks import (CELLS, F_REF, FINE_BITS, ROOT, THERM, TMAX, BenchFailure, coarse_lines, deck_head,
                   fine_lines, ngspice, pwl, tail_lines)
from oscillator import START_COARSE, START_FINE

LIMIT = 1.26
TAIL = 15                         # the largest code the logic can load
THIN = ("sg13_lv_nmos", "sg13_lv_pmos")
TERMINALS = ("drain", "gate", "source", "bulk")
KICK = 1e-3


# NETLIST

def logical_lines(text):
    """Lines of a SPICE text with continuations joined, comments and inline comments dropped, lowercased."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return [line.lower() for line in lines]


def read_subcircuits(texts):
    """Subcircuit definitions by name: (ports, instance lines). Later definitions do not replace earlier ones."""
    found = {}
    for text in texts:
        current = None
        for line in logical_lines(text):
            words = line.split()
            if words[0] == ".subckt":
                ports = [word for word in words[2:] if "=" not in word]
                current = (words[1], ports, [])
            elif words[0] == ".ends":
                if current and current[0] not in found:
                    found[current[0]] = (current[1], current[2])
                current = None
            elif current is not None and words[0].startswith("x"):
                current[2].append(words)
    return found


def instance_parts(words):
    """Name, nodes and model of an X line; parameters (with '=', possibly inside braces) follow the model."""
    plain = []
    depth = 0
    for word in words[1:]:
        if depth == 0 and "=" not in word and "{" not in word:
            plain.append(word)
        depth += word.count("{") - word.count("}")
    return words[0], plain[:-1], plain[-1]


def flatten(subcircuits, top, instance, nodes):
    """Every thin-oxide device below one instance of top, as (flat name, [drain, gate, source, bulk] flat nodes,
    model), and the models met that are neither judged nor defined (kit resistors, capacitors, thick oxide)."""
    devices, leaves = [], set()

    def walk(cell, prefix, mapping):
        ports, body = subcircuits[cell]
        for words in body:
            name, local, model = instance_parts(words)
            flat = [mapping.get(node, node if node == "0" else f"{prefix}.{node}") for node in local]
            if model in THIN:
                if len(flat) != 4:
                    raise BenchFailure(f"{prefix}.{name}: a {model} with {len(flat)} terminals")
                devices.append((f"{prefix}.{name}", flat, model))
            elif model in subcircuits:
                child_ports = subcircuits[model][0]
                if len(child_ports) != len(flat):
                    raise BenchFailure(f"{prefix}.{name}: {len(flat)} nodes for the {len(child_ports)} ports of {model}")
                walk(model, f"{prefix}.{name}", dict(zip(child_ports, flat)))
            else:
                leaves.add(model)

    ports = subcircuits[top][0]
    walk(top, instance, dict(zip(ports, nodes)))
    return devices, leaves


def netlist_texts(corner):
    texts = [(ROOT / "spice" / "pll_top.sp").read_text(), corner.netlist.read_text()]
    texts.append((Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
                 .read_text(errors="replace"))
    return texts


# BINARY RAW FILE

def read_raw(path):
    """Names and data (points by variables) of a real ngspice binary raw file with one plot."""
    blob = Path(path).read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise BenchFailure(f"{path}: not a binary raw file")
    header = blob[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    reading = False
    for line in header:
        if reading:
            parts = line.split()
            if len(parts) >= 3:
                names.append(parts[1].lower())
            continue
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            reading = True
    if "complex" in fields.get("flags", ""):
        raise BenchFailure(f"{path}: complex data")
    count = int(fields["no. variables"])
    points = int(fields["no. points"])
    if len(names) != count:
        raise BenchFailure(f"{path}: {len(names)} names for {count} variables")
    data = np.frombuffer(blob, dtype="<f8", offset=marker + len("Binary:\n"))
    if data.size != count * points:
        raise BenchFailure(f"{path}: {data.size} values for {count} variables of {points} points")
    return names, data.reshape(points, count)


def vector_name(name):
    """A saved node's name as it stands in the raw file."""
    name = name.lower()
    return name if name == "time" else (name[2:-1] if name.startswith("v(") and name.endswith(")") else name)


# JUDGEMENT

def spreads(time, columns, devices, chunk=2000):
    """For every device, the largest difference between two of its terminals, its time and the two terminals."""
    index = np.array([[columns[node] for node in nodes] for _, nodes, _ in devices])
    best = np.full(len(devices), -np.inf)
    when = np.zeros(len(devices), dtype=int)
    for start in range(0, time.size, chunk):
        block = columns["__data__"][start:start + chunk][:, index]          # points, devices, terminals
        spread = block.max(axis=2) - block.min(axis=2)
        peak = spread.argmax(axis=0)
        value = spread[peak, np.arange(len(devices))]
        better = value > best
        best[better] = value[better]
        when[better] = start + peak[better]
    results = []
    for number, (name, nodes, model) in enumerate(devices):
        levels = columns["__data__"][when[number], index[number]]
        high, low = int(levels.argmax()), int(levels.argmin())
        results.append({"device": name, "model": model, "max_v": float(best[number]), "time_s": float(time[when[number]]),
                        "high": TERMINALS[high], "low": TERMINALS[low],
                        "high_v": float(levels[high]), "low_v": float(levels[low]),
                        "nodes": nodes})
    return results


def judge(names, data, devices):
    columns = {name: number for number, name in enumerate(names)}
    if "time" not in columns:
        raise BenchFailure("the raw file holds no time")
    zero = data.shape[1]
    data = np.hstack([data, np.zeros((data.shape[0], 1))])
    lookup = {"__data__": data}
    for _, nodes, _ in devices:
        for node in nodes:
            if node == "0":
                lookup[node] = zero
            elif node not in columns:
                raise BenchFailure(f"node {node} was not saved")
            else:
                lookup[node] = columns[node]
    time = data[:, columns["time"]]
    if time.size < 100 or np.any(np.diff(time) < 0):
        raise BenchFailure("the raw file's time is short or goes backwards")
    return spreads(time, lookup, devices)


def block_of(device):
    parts = device.split(".")
    return parts[1] if len(parts) > 2 else parts[0]


# DECK

def schedule():
    """Control levels from t = 0 in standby, through wake, the dividers' release, the reference, code edges and
    back into standby. Times in seconds."""
    tails = tail_lines(TAIL)
    tails.pop("tail_en")
    start = coarse_lines(START_COARSE) | fine_lines(START_FINE) | tails
    events = [
        (0.0, start | {"en": 0, "tail_en": 0, "amp_en": 0, "div_rst": 1, "sel_low": 1, "sel_acq": 0}),
        (1e-9, {"en": 1, "tail_en": 1, "amp_en": 1}),
        (14e-9, {"div_rst": 0}),
        (16e-9, {"amp_en": 0}),
        (20e-9, fine_lines(START_FINE - 1)),
        (24e-9, coarse_lines(START_COARSE + 3)),
        (28e-9, coarse_lines(START_COARSE + 4)),
        (30e-9, {"sel_acq": 1}),
        (33e-9, fine_lines(START_FINE)),
        (36e-9, coarse_lines(START_COARSE)),
        (40e-9, {"en": 0, "tail_en": 0, "div_rst": 1, "sel_acq": 0}),
    ]
    return events, 46e-9


def control_sources(corner, events):
    levels = {}
    steps = {}
    for time_, change in events:
        levels |= change
        for name in levels:
            steps.setdefault(name, []).append((time_, levels[name]))
    return [pwl(name, name, points, corner.vdd) for name, points in steps.items()]


def deck(corner, saved, events, stop):
    ports = ("ref iref en div_rst lo_p lo_n up sel_low sel_acq " + " ".join(FINE_BITS) + " " + " ".join(THERM)
             + " b0 b1 tail0 tail1 tail2 tail3 tail_en amp_en amp_low amp_high div32 div64 vdd 0")
    wake = events[1][0]
    first_ref = events[2][0] + 1e-9
    period = 1 / F_REF
    lines = deck_head(corner, "* thin-oxide stress: every analog block on transistors at the largest tail code")
    lines += [
        "vvdd vdd 0 {vdd}",
        "iiref vdd iref 20u",
        f"vrefsrc refsrc 0 pulse(0 {{vdd}} {first_ref:.6e} 50p 50p {period / 2 - 50e-12:.6e} {period:.9e})",
        "rref refsrc ref 100",
        *control_sources(corner, events),
        f"xdut {ports} pll_top",
        f"ikick xdut.tankp xdut.tankn pulse(0 {KICK:.4g} {wake + 0.3e-9:.6e} 20p 20p 100p 1)",
        "xlop lo_p 0 cap_cmim w=8.16u l=8.16u",
        "xlon lo_n 0 cap_cmim w=8.16u l=8.16u",
        # The logic's own input pins on div32, div64 and up
        "xl32 l32 div32 vdd 0 sg13g2_inv_1",
        "xl64 l64 div64 vdd 0 sg13g2_inv_1",
        "xlup lup up vdd 0 sg13g2_inv_1",
        f'.include "{ROOT / "spice" / "pll_top.sp"}"',
        ".control",
        "set filetype=binary",
    ]
    for first in range(0, len(saved), 40):
        lines.append("save " + " ".join(f"v({node})" for node in saved[first:first + 40]))
    lines += [
        f"tran {TMAX:.6e} {stop:.6e} 0 {TMAX:.6e}",
        "write stress.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# BENCH

def stress(corner):
    events, stop = schedule()
    ports = ["ref", "iref", "en", "div_rst", "lo_p", "lo_n", "up", "sel_low", "sel_acq", *FINE_BITS, *THERM,
             "b0", "b1", "tail0", "tail1", "tail2", "tail3", "tail_en", "amp_en", "amp_low", "amp_high", "div32",
             "div64", "vdd", "0"]
    subcircuits = read_subcircuits(netlist_texts(corner))
    missing = [cell for cell in CELLS + ["pll_top"] if cell not in subcircuits]
    if missing:
        raise BenchFailure(f"no definition of {missing}")
    devices, leaves = flatten(subcircuits, "pll_top", "xdut", ports)
    saved = sorted({node for _, nodes, _ in devices for node in nodes if node != "0"})
    folder = corner.folder / "stress"
    ngspice(corner, folder, deck(corner, saved, events, stop))
    names, data = read_raw(folder / "stress.raw")
    results = judge([vector_name(name) for name in names], data, devices)
    results.sort(key=lambda entry: -entry["max_v"])
    worst = results[0]
    over = [entry for entry in results if entry["max_v"] > LIMIT]

    blocks = {}
    for entry in results:
        blocks.setdefault(block_of(entry["device"]), entry)
    print(f"covered: {len(devices)} thin-oxide devices (sg13_lv_nmos and sg13_lv_pmos, the MOS varactors and the "
          "devices inside the kit cells of every analog block); the logic's own cells are not on transistors here")
    print(f"not judged: {', '.join(sorted(leaves))}")
    for block, entry in sorted(blocks.items(), key=lambda item: -item[1]["max_v"]):
        print(f"worst in {block}: {entry['device']} {entry['max_v']:.3f} V, {entry['high']} {entry['high_v']:.3f} V "
              f"to {entry['low']} {entry['low_v']:.3f} V at {entry['time_s'] * 1e9:.2f} ns")
    print(f"worst device: {worst['device']} {worst['high']} to {worst['low']} at {worst['time_s'] * 1e9:.2f} ns")
    print(f"thin_oxide_max_v = {worst['max_v']:.4f}")
    print(f"devices_above_limit = {len(over)}")
    print(f"devices_judged = {len(devices)}")
    (folder / "stress.json").write_text(json.dumps({"corner": corner.name, "tail": TAIL, "events_s": events,
                                                    "devices": results}, indent=1, default=str))
