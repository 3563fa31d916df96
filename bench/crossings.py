#!/usr/bin/env python3
import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "slow", "fast"]
TEMPS = [-40, 0, 125]
SUPPLIES = [1.14, 1.26]
FIGURES = ["rail_v", "d4_cycles", "d8_cycles", "d16_cycles", "div32_cycles", "div64_cycles"]
NOMINAL = {"d4_cycles": 4, "d8_cycles": 8, "d16_cycles": 16, "div32_cycles": 32, "div64_cycles": 64}


def run(bench, corner, temp, vdd, folder):
    """One bench at one crossing; its log, and every value printed under each figure's name."""
    log = folder / f"{bench}_{corner}_{temp:g}C_{vdd:g}V.log"
    environment = dict(os.environ, PLL_BENCH_WORKERS="2")
    result = subprocess.run([sys.executable, str(ROOT / "bench" / "pll_bench.py"), bench, "--corner", corner,
                             "--temp", str(temp), "--vdd", str(vdd)], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    values = {name: [float(value) for value in re.findall(rf"^{name} = (\S+)$", result.stdout, re.M)]
              for name in FIGURES + ["cpu_minutes"]}
    return result.returncode, values


def verdict(status, values):
    if status != 0:
        return "bench failed"
    missing = [name for name in NOMINAL if len(values[name]) != 2]
    if missing:
        return f"no figure for {', '.join(missing)}"
    wrong = [name for name, nominal in NOMINAL.items() if any(value != nominal for value in values[name])]
    return "miscount in " + ", ".join(wrong) if wrong else "exact"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=4)
    arguments = parser.parse_args()
    folder = ROOT / "build" / "crossings"
    folder.mkdir(parents=True, exist_ok=True)
    crossings = [(corner, temp, vdd) for corner in CORNERS for temp in TEMPS for vdd in SUPPLIES]
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(lambda crossing: run("dividers", *crossing, folder), crossings))
    lines = ["| corner | temp (C) | vdd (V) | clock rail (V) | div32 (cycles) | div64 (cycles) | verdict | CPU-minutes |",
             "|---|---|---|---|---|---|---|---|"]
    failed = 0
    for (corner, temp, vdd), (status, values) in zip(crossings, results):
        said = verdict(status, values)
        failed += said != "exact"
        show = {name: ", ".join(f"{value:g}" for value in values[name]) or "none" for name in values}
        lines.append(f"| {corner} | {temp} | {vdd} | {show['rail_v']} | {show['div32_cycles']} | {show['div64_cycles']} "
                     f"| {said} | {show['cpu_minutes']} |")
    table = "\n".join(lines) + "\n"
    (folder / "dividers.md").write_text(table)
    print(table)
    print(f"crossings_failed = {failed}")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
