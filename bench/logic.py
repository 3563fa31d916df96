#!/usr/bin/env python3
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TABLES = CASES / "model_tables_tt.txt"
MISSES = CASES / "logic_misses.txt"
CURVE = CASES / "drift_curve_code2_tt.txt"
ASSUMED_CURVE = CASES / "drift_curve_assumed_tt.txt"

CASE = re.compile(r"^case (\S+) (pass|fail)(?: (.*))?$")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
# A line that starts like a figure or a case must parse as one
FIGURE_LIKE = re.compile(r"^\s*\w+\s*=|^\s*case\b")
FATAL = re.compile(r"FATAL|VVP ERROR|^ERROR|error:|Error:|watchdog", re.M)

LOGIC_FIGURES = {"failures": int, "out_of_range_misses": int, "out_of_range_cases": int,
                 "cold_lock_worst_us": float, "relock_decisions_worst": int, "relock_worst_us": float,
                 "relock_measured_worst_us": float, "relock_curve_worst_us": float, "relock_any_worst_us": float,
                 "coarse_step_excursion_worst_ps": float}
RESET_FIGURES = {"reset_unknowns": int, "checks": int}
STANDBY_FIGURES = {"failures": int, "stby_pulses": int, "standby_entry_ns": float, "standby_clock_edges": int,
                   "hangs": int}


class BenchFailure(Exception):
    pass


# PARSING

def figures(text, wanted):
    """Figures and case lines of a testbench's output. Every wanted figure must appear exactly once with a value
    of its type, and a line that looks like a figure or a case line but does not parse fails."""
    if FATAL.search(text):
        raise BenchFailure(f"the simulation reported an error: {FATAL.search(text).group(0)}")
    found, cases = {}, []
    for line in text.splitlines():
        stripped = line.rstrip()
        case = CASE.match(stripped)
        if case:
            cases.append((case[1], case[2] == "pass", case[3] or ""))
            continue
        figure = FIGURE.match(stripped)
        if figure and figure[1] in wanted:
            if figure[1] in found:
                raise BenchFailure(f"figure {figure[1]} printed twice")
            try:
                value = wanted[figure[1]](figure[2])
            except ValueError:
                raise BenchFailure(f"unparsed figure line: {stripped!r}") from None
            if not math.isfinite(value):
                raise BenchFailure(f"figure {figure[1]} is not a finite number")
            found[figure[1]] = value
        else:
            first = re.match(r"\s*(\w+)", stripped)
            if FIGURE_LIKE.match(stripped) or (first and first[1] in wanted):
                raise BenchFailure(f"unparsed line: {stripped!r}")
    missing = [name for name in wanted if name not in found]
    if missing:
        raise BenchFailure(f"missing figure line: {', '.join(missing)}")
    return found, cases


def logic_figures(text):
    """Figures of the logic testbench, checked against its own case lines."""
    found, cases = figures(text, LOGIC_FIGURES)
    if not cases:
        raise BenchFailure("the logic testbench reported no case")
    names = [name for name, _, _ in cases]
    if len(set(names)) != len(names):
        raise BenchFailure("a case is reported twice")
    failed = sum(not passed for _, passed, _ in cases)
    if found["failures"] != failed:
        raise BenchFailure(f"failures = {found['failures']}, but {failed} case lines say fail")
    if found["out_of_range_misses"] > found["out_of_range_cases"] or found["out_of_range_misses"] < 0:
        raise BenchFailure("more out-of-range misses than out-of-range cases")
    return found, cases


def standby_figures(text):
    """Figures of the standby testbench, checked against its own case lines."""
    found, cases = figures(text, STANDBY_FIGURES)
    if not cases:
        raise BenchFailure("the standby testbench reported no case")
    failed = sum(not passed for _, passed, _ in cases)
    if found["failures"] != failed:
        raise BenchFailure(f"standby failures = {found['failures']}, but {failed} case lines say fail")
    if found["stby_pulses"] < 1:
        raise BenchFailure("the standby testbench sent no stby pulse")
    return found, cases


def listed_misses(text, cases):
    """Failing cases that the miss list names, and the count left to fail the bench: every failing case not on the
    list, and every listed case that now passes, so that the list follows the bench."""
    listed = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        name, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise BenchFailure(f"the miss list gives no reason for {name}")
        listed[name] = reason.strip()
    outcome = {name: passed for name, passed, _ in cases}
    unknown = [name for name in listed if name not in outcome]
    if unknown:
        raise BenchFailure(f"the miss list names cases the bench does not run: {', '.join(unknown)}")
    misses = [name for name in listed if not outcome[name]]
    stale = [name for name in listed if outcome[name]]
    unlisted = [name for name, passed in outcome.items() if not passed and name not in listed]
    return misses, stale, len(unlisted) + len(stale)


def reset_figures(text):
    found, _ = figures(text, RESET_FIGURES)
    if found["reset_unknowns"] < 0:
        raise BenchFailure("a negative count of unknown outputs")
    if found["checks"] < 1:
        raise BenchFailure("the reset test made no check")
    return found


# SIMULATION

def simulate(folder, top, sources, arguments=()):
    """Compile and run one testbench with Icarus and return its output. Any compiler message, a non-zero exit or
    an error line fails."""
    image = folder / f"{top}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-I", str(CASES), "-s", top, "-o", str(image)]
                           + [str(source) for source in sources], capture_output=True, text=True)
    if build.returncode != 0 or build.stdout.strip() or build.stderr.strip():
        raise BenchFailure(f"iverilog failed on {top}: {(build.stdout + build.stderr).strip()[:400]}")
    run = subprocess.run(["vvp", "-n", str(image), *arguments], cwd=folder, capture_output=True, text=True)
    text = run.stdout + run.stderr
    (folder / f"{top}.log").write_text(text)
    if run.returncode != 0:
        raise BenchFailure(f"vvp exited with {run.returncode} on {top}: {text.strip()[-400:]}")
    return text


def usage():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (children.ru_utime + children.ru_stime) / 60, children.ru_maxrss / 1024


def logic():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not any(path.name == "pll_control.sv" for path in rtl):
        raise BenchFailure("rtl/pll_control.sv is missing")
    for needed in (TABLES, CURVE, ASSUMED_CURVE):
        if not needed.exists():
            raise BenchFailure(f"the model input {needed.name} is missing")

    # The model's own known answers come first, since every case leans on them
    answers = simulate(folder, "tb_model", [CASES / "tb_model.sv", CASES / "pll_model.sv"], [f"+tables={TABLES}"])
    if "FAIL" in answers or not re.search(r"^PASS$", answers, re.M):
        raise BenchFailure(f"the model misses its known answers: {answers.strip()[:400]}")

    reset = reset_figures(simulate(folder, "tb_control_reset", [CASES / "tb_control_reset.sv", *rtl]))
    text = simulate(folder, "tb_logic", [CASES / "tb_logic.sv", CASES / "pll_model.sv", *rtl],
                    [f"+tables={TABLES}", f"+curve={CURVE}", f"+assumed_curve={ASSUMED_CURVE}"])
    found, cases = logic_figures(text)
    standby, standby_cases = standby_figures(simulate(folder, "tb_standby", [CASES / "tb_standby.sv",
                                                      CASES / "pll_model.sv", *rtl], [f"+tables={TABLES}"]))
    names = [name for name, _, _ in cases + standby_cases]
    if len(set(names)) != len(names):
        raise BenchFailure("a case is reported twice")
    cases += standby_cases

    if not MISSES.exists():
        raise BenchFailure(f"the miss list {MISSES.name} is missing")
    misses, stale, failures = listed_misses(MISSES.read_text(), cases)
    for name, passed, detail in cases:
        mark = " (listed miss)" if name in misses else " (listed miss that now passes)" if name in stale else ""
        print(f"case {name} {'pass' if passed else 'fail'}{mark} {detail}", file=sys.stderr)
    print(f"failures = {failures}")
    print(f"listed_misses = {len(misses)}")
    print(f"reset_unknowns = {reset['reset_unknowns']}")
    print(f"out_of_range_misses = {found['out_of_range_misses']}")
    print(f"out_of_range_cases = {found['out_of_range_cases']}")
    print(f"cold_lock_worst_us = {found['cold_lock_worst_us']:.2f}")
    print(f"relock_decisions_worst = {found['relock_decisions_worst']}")
    print(f"relock_worst_us = {found['relock_worst_us']:.2f}")
    print(f"relock_measured_worst_us = {found['relock_measured_worst_us']:.2f}")
    print(f"relock_curve_worst_us = {found['relock_curve_worst_us']:.2f}")
    print(f"relock_any_worst_us = {found['relock_any_worst_us']:.2f}")
    print(f"coarse_step_excursion_worst_ps = {found['coarse_step_excursion_worst_ps']:.1f}")
    print(f"stby_pulses = {standby['stby_pulses']}")
    print(f"standby_entry_ns = {standby['standby_entry_ns']:.1f}")
    print(f"standby_clock_edges = {standby['standby_clock_edges']}")
    print(f"standby_hangs = {standby['hangs']}")


if __name__ == "__main__":
    status = 0
    try:
        logic()
    except (BenchFailure, OSError) as failure:
        print(f"bench failed: {failure}", file=sys.stderr)
        status = 1
    minutes, megabytes = usage()
    print(f"cpu_minutes = {minutes:.2f}")
    print(f"peak_memory_mb = {megabytes:.0f}")
    sys.exit(status)
