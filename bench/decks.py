import concurrent.futures
import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
F_REF = 150e6
DIVIDE = 32
F_LO = F_REF * DIVIDE
TMAX = 1.0 / (F_LO * 50)          # every deck that feeds another steps at T/50 with trap
EDGE = 30e-12                     # control edges of the testbench sources
# Signoff runs every bench and corner side by side, so each bench keeps to a share of the cores.
WORKERS = int(os.environ.get("PLL_BENCH_WORKERS", max(1, (os.cpu_count() or 2) // 4)))

CELLS = ["bias", "vco_core", "amp_det", "coarse_bank", "fine_bank", "prop_bank", "bbpd", "cml_div2", "cml_to_cmos",
         "tspc_div2", "cml_buf", "clock_rail", "decap"]
FINE_BITS = [f"f{bit}" for bit in range(8)]
THERM = [f"th{index}" for index in range(1, 16)]
PROP = ["pla", "plb", "paa", "pab"]
PARKED = {"pla": 1, "plb": 0, "paa": 1, "pab": 0}


class BenchFailure(Exception):
    pass


# CORNER AND FILES

class Corner:
    """The corner's header, netlist and folder, from signoff's environment or made here for a run by hand."""

    def __init__(self, name=None, temp=None, vdd=None):
        self.name = os.environ.get("SIGNOFF_CORNER") or name or "tt"
        self.crossing = (temp, vdd)
        own = self.name + "".join(f"_{value:g}{unit}" for value, unit in zip(self.crossing, "CV") if value is not None)
        self.folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "bench" / own).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        if os.environ.get("SIGNOFF_HEADER"):
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
            self.init = None
        else:
            self._own_files()

    def _own_files(self):
        text = (ROOT / "bench" / "corners" / f"{self.name}.inc").read_text()
        text = text.replace("$PDK_ROOT", os.environ["PDK_ROOT"])
        # A crossing of the ranges keeps the corner's process and passives
        temp, vdd = self.crossing
        if temp is not None:
            text = re.sub(r"^\.temp \S+", f".temp {temp:g}", text, flags=re.M)
        if vdd is not None:
            text = re.sub(r"^\.param vdd=\S+", f".param vdd={vdd:g}", text, flags=re.M)
        self.vdd = float(re.search(r"\.param vdd=(\S+)", text)[1])
        self.temp = float(re.search(r"\.temp (\S+)", text)[1])
        self.header = self.folder / "header.spice"
        self.header.write_text(text + f'.include "{ROOT / "spice" / "models" / "coil_pi.sp"}"\n')
        self.netlist = self.folder / "cells.spice"
        self.netlist.write_text("".join((ROOT / "spice" / f"{cell}.sp").read_text() + "\n" for cell in CELLS))
        self.init = self.folder / ".spiceinit"
        shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", self.init)
        with open(self.init, "a") as handle:
            handle.write("\nset num_threads=1\n")

    def environment(self):
        environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        if self.init:
            environment["SPICE_USERINIT_DIR"] = str(self.folder)
        return environment


# NGSPICE

ERRORS = re.compile(
    r"^\s*(Error|ERROR|Fatal)\b|error:|Timestep too small|simulation\(s\) aborted|no such vector|"
    r"Unable to open|doAnalyses: .*(aborted|failed)|singular matrix|has already run and can not be reused|"
    r"stepping failed")
# KLU finds the first operating-point matrix of these decks singular, and dynamic gmin stepping then
# converges. That sequence alone is accepted; a singular matrix anywhere else fails the run. An OSDI model's
# own warning can stand on the same line before it, since the models print without a line end.
RECOVERED = re.compile(r"Warning: singular matrix:[^\n]*\n\s*\nNote: Starting dynamic gmin stepping\n"
                       r"Note: Dynamic gmin stepping completed\n")


def log_errors(text):
    """The lines of an ngspice log that void its run."""
    return [line for line in RECOVERED.sub("", text, count=1).split("\n") if ERRORS.search(line)]


def ngspice(corner, folder, deck):
    """Run one deck in its own folder; raise on any error line, and return the log."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "deck.sp"
    path.write_text(deck)
    log = folder / "ngspice.log"
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", str(path)], cwd=folder, env=corner.environment(), stdout=stream,
                                   stderr=subprocess.STDOUT)
        _, status, used = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    (folder / "cpu.txt").write_text(f"cpu_seconds = {used.ru_utime + used.ru_stime:.1f}\n"
                                    f"peak_memory_mb = {used.ru_maxrss / 1024:.0f}\n")
    text = log.read_text(errors="replace")
    bad = log_errors(text)
    if process.returncode != 0 or bad:
        raise BenchFailure(f"ngspice failed in {folder}: {(bad or ['exit code %d' % process.returncode])[0].strip()[:160]}")
    return text


def deck_head(corner, title, klu=True):
    lines = [title, f'.include "{corner.header}"', f'.include "{corner.netlist}"', ".option method=trap",
             f".param vdd={corner.vdd}"]
    return lines + [".option klu"] * klu


def parallel(jobs, workers=WORKERS):
    """Run (function, arguments) pairs side by side, one ngspice each; raise the first failure."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in jobs]
        return [future.result() for future in futures]


def run_bench(bench):
    """A bench run from the command line: a failure is printed and ends it with exit 1, and its CPU minutes and
    peak memory are printed either way."""
    try:
        bench()
    except (BenchFailure, ValueError) as failure:
        print(f"bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
    finally:
        minutes, megabytes = usage()
        print(f"cpu_minutes = {minutes:.2f}")
        print(f"peak_memory_mb = {megabytes:.0f}")


def usage():
    """CPU minutes and peak resident memory (MB) of every ngspice this bench has run."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (children.ru_utime + children.ru_stime) / 60, children.ru_maxrss / 1024


# CODES AND SOURCES

def pwl(name, node, steps, vdd):
    """A source that holds each step's level for its span, with real edges between steps."""
    points, last = [], None
    for start, level in steps:
        volts = vdd * level
        if last is None:
            points.append((0.0, volts))
        elif volts != last:
            points.append((start, last))
            points.append((start + EDGE, volts))
        last = volts
    text = " ".join(f"{time:.6e} {volts:.4f}" for time, volts in points)
    return f"v{name} {node} 0 pwl({text})"


def coarse_lines(code):
    """Thermometer and binary lines of a coarse code."""
    lines = {name: int(index < (code >> 2)) for index, name in enumerate(THERM)}
    lines |= {"b0": code & 1, "b1": (code >> 1) & 1}
    return lines


def fine_lines(code):
    return {name: (code >> bit) & 1 for bit, name in enumerate(FINE_BITS)}


def tail_lines(code):
    """Tail trim lines of a code from 0 to 15, with the tail enabled."""
    if not 0 <= int(code) <= 15 or int(code) != code:
        raise ValueError(f"tail code {code!r} is not a whole number from 0 to 15")
    return {f"tail{bit}": (int(code) >> bit) & 1 for bit in range(4)} | {"tail_en": 1}


def step(coarse, fine, prop=None):
    return coarse_lines(coarse) | fine_lines(fine) | (prop or PARKED)


# PRESET CODES

CODES = ROOT / "bench" / "corners" / "loop_codes.json"


def preset_codes(corner):
    """The corner's preset codes from the table that find_code writes (make loop-codes). The model bench's tail
    search at the START codes fails when its code differs from the table's, so a table left stale by a change to
    the oscillator stops the CI run."""
    try:
        codes = json.loads(CODES.read_text())[corner.name]
        return int(codes["tail"]), int(codes["coarse"]), int(codes["fine"]), float(codes["aim_hz"])
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise BenchFailure(f"no preset codes for corner {corner.name} in {CODES.name}: {error}") from None


def preset_threshold(corner):
    """The detector's flip point at the corner from the same table, in seconds. The transistor decks place their
    steps from it while the bench measures the flip point beside them."""
    try:
        return float(json.loads(CODES.read_text())[corner.name]["threshold_ps"]) * 1e-12
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise BenchFailure(f"no detector threshold for corner {corner.name} in {CODES.name}: {error}") from None
