#!/usr/bin/env python3
import argparse
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from decks import ROOT, BenchFailure, Corner, run_bench, step  # noqa: E402
from tank import scheduled_run  # noqa: E402

TABLES = ROOT / "tests" / "cases" / "model_tables_tt.txt"
LEAD = 40e-9                      # start-up and the off cells' floating nodes at tt
SEGMENT = 25e-9
SETTLED = 5e-9                    # the segment's last 5 ns give its final frequency
CYCLES = 4
# Down from coarse 28 the loop meets each kind of transition once, turning cells off, and back up turning them on:
# a cell replacing both binary cells, b0 off, b0 replacing b1, then the reverse.
CODES = [28, 27, 26, 25, 26, 27, 28]


def tables(path):
    """Frequency at fine 128 and the LSB of every coarse code, from the logic bench's model tables."""
    middle, scale, lsb = {}, {}, None
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == ["coarse"]:
            middle[int(words[1])] = float(words[2])
        elif words[:1] == ["fine_scale"]:
            scale[int(words[1])] = float(words[2])
        elif words[:1] == ["fine_lsb_hz"]:
            lsb = float(words[1])
    if lsb is None or len(middle) != 64 or len(scale) != 64:
        raise BenchFailure(f"{path.name} lacks the coarse frequencies, the fine scale or the LSB")
    return middle, {code: lsb * value for code, value in scale.items()}


def fine_codes(middle, lsb, first_fine):
    """The fine code that keeps the frequency of each coarse code in CODES, as a learned step of each kind would:
    the step in LSB is the coarse step over the mean LSB of the two codes."""
    fines = [first_fine]
    for before, after in zip(CODES, CODES[1:]):
        size = (middle[after] - middle[before]) / (0.5 * (lsb[before] + lsb[after]))
        fines.append(int(round(fines[-1] - size)))
    if min(fines) < 0 or max(fines) > 255:
        raise BenchFailure(f"the fine codes {fines} leave the fine range")
    return fines


def excursions(time, difference, changes, stop):
    """For every change: the frequency's largest distance from its segment's final value after the change, the
    phase that distance builds up (in time, over the segment), and the final value's distance from the one before."""
    starts, _, frequency = measure_runs(time, difference)
    results, previous = [], None
    for begin, end in zip(changes, list(changes[1:]) + [stop]):
        late = (starts >= end - SETTLED) & (starts < end - CYCLES / 4.8e9)
        if np.count_nonzero(late) < 10:
            raise BenchFailure(f"the segment from {begin * 1e9:.1f} ns has too few cycles to read")
        final = float(np.mean(frequency[late]))
        after = (starts >= begin) & (starts < end - CYCLES / 4.8e9)
        deviation = frequency[after] - final
        spacing = np.diff(starts[after], append=starts[after][-1])
        results.append({"start_ns": begin * 1e9, "final_hz": final,
                        "excursion_mhz": float(np.max(np.abs(deviation))) / 1e6,
                        "phase_ps": float(np.sum(deviation / final * spacing)) * 1e12,
                        "static_mhz": None if previous is None else (final - previous) / 1e6})
        previous = final
    return results


def measure_runs(time, difference):
    edges = measure.crossings(time, difference, 0.0, "rise")
    if edges.size < CYCLES + 1:
        raise BenchFailure("the tank does not run")
    return edges[:-CYCLES], edges[CYCLES:], CYCLES / (edges[CYCLES:] - edges[:-CYCLES])


def coarse_step(corner, tail, first_fine):
    middle, lsb = tables(TABLES)
    fines = fine_codes(middle, lsb, first_fine)
    schedule, begin = [], 0.0
    for index, (coarse, fine) in enumerate(zip(CODES, fines)):
        schedule.append((begin, step(coarse, fine)))
        begin += LEAD if index == 0 else SEGMENT
    time, difference = scheduled_run(corner, "coarse_step", schedule, begin, tail)
    found = excursions(time, difference, [start for start, _ in schedule], begin)
    record = {"corner": corner.name, "tail": tail, "codes": list(zip(CODES, fines)), "segments": found}
    (corner.folder / "coarse_step.json").write_text(json.dumps(record, indent=1))
    for (coarse, fine), result in zip(zip(CODES, fines), found):
        static = "" if result["static_mhz"] is None else f" static {result['static_mhz']:+.3f} MHz"
        print(f"coarse {coarse} fine {fine}: {result['final_hz'] / 1e9:.6f} GHz, excursion "
              f"{result['excursion_mhz']:.3f} MHz, phase {result['phase_ps']:+.2f} ps{static}")
    print(f"excursion_worst_mhz = {max(result['excursion_mhz'] for result in found[1:]):.3f}")
    print(f"phase_worst_ps = {max(abs(result['phase_ps']) for result in found[1:]):.2f}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--tail", type=int, default=2)
    parser.add_argument("--fine", type=int, default=236)
    arguments = parser.parse_args()
    run_bench(lambda: coarse_step(Corner(arguments.corner), arguments.tail, arguments.fine))
