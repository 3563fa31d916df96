import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CORNER = ROOT / "bench" / "corners" / "tt.inc"
FREQUENCY = 4.8e9
# Exact equality is expected, since the kit device's multiplier is the same parallel sum; the solver leaves a few
# digits of noise
TOLERANCE_F = 1e-20
READ = re.compile(r"^code (\d+) (\S+)$")

BANKS = {
    "fine_bank": {"lines": [f"f{bit}" for bit in range(8)], "codes": range(256)},
    "prop_bank": {"lines": ["pla", "plb", "paa", "pab"], "codes": range(16)},
}


def bank_deck(cell, netlist):
    """AC deck of one bank alone at its operating point, tank nodes at vdd and driven in antiphase, printing the
    differential capacitance at every code. The kit is loaded first and the bank's own cells follow it, called
    cells first, as signoff's netlist orders them."""
    lines = BANKS[cell]["lines"]
    text = [f"* {cell} capacitance at every code",
            CORNER.read_text().replace("$PDK_ROOT", os.environ["PDK_ROOT"]),
            netlist.read_text(),
            "vvdd vdd 0 1.2",
            "ven en 0 1.2",
            "vp outp vdd dc 0 ac 0.5",
            "vn outn vdd dc 0 ac -0.5"]
    text += [f"v{line} {line} 0 0" for line in lines]
    text += [f"xbank outp outn {' '.join(lines)} en vdd 0 {cell}", ".control", "set num_threads=1"]
    for code in BANKS[cell]["codes"]:
        text += [f"alter v{line} dc = {1.2 * ((code >> index) & 1):g}" for index, line in enumerate(lines)]
        text += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", f"let c = imag(-i(vp)) / (2 * pi * {FREQUENCY:g})",
                 f"echo code {code} $&c", "destroy all"]
    text += [".endc", ".end"]
    return "\n".join(text) + "\n"


def capacitances(folder, cell, netlist):
    assert shutil.which("ngspice"), "ngspice is not installed"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    (folder / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
    deck = folder / f"{netlist.stem}.sp"
    deck.write_text(bank_deck(cell, netlist))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-2000:]
    assert not re.search(r"^\s*error|singular|aborted", log, re.IGNORECASE | re.MULTILINE), log[-2000:]
    values = {}
    for line in log.splitlines():
        match = READ.match(line.strip())
        if match:
            values[int(match[1])] = float(match[2])
    assert sorted(values) == list(BANKS[cell]["codes"]), f"{cell}: {len(values)} codes read"
    return np.array([values[code] for code in sorted(values)])


@pytest.mark.parametrize("cell", sorted(BANKS))
def test_merged_bank_equals_its_copies(tmp_path, cell):
    merged = capacitances(tmp_path, cell, ROOT / "spice" / f"{cell}.sp")
    copies = capacitances(tmp_path, cell, CASES / f"{cell}_copies.sp")
    assert np.all(np.isfinite(merged)) and np.all(merged > 1e-15)
    # The codes must move the capacitance, or the comparison says nothing
    assert np.ptp(copies) > 1e-15
    worst = float(np.max(np.abs(merged - copies)))
    assert worst <= TOLERANCE_F, f"{cell}: worst difference {worst * 1e18:.3f} aF"
