import json
import math
import os
import re
import subprocess
import time
from pathlib import Path

import numpy as np

import measure
from decks import (DIVIDE, EDGE, F_REF, ROOT, TMAX, BenchFailure, coarse_lines, deck_head, fine_lines, ngspice,
                   parallel, preset_codes, tail_lines, usage)

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
LIBERTY = KIT_CELLS / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
MODEL = ROOT / "tests" / "cases" / "pll_model.sv"
TABLES = ROOT / "tests" / "cases" / "model_tables_tt.txt"

LOCK_LIMIT = 12500                # reference cycles from enable to the lock flag
WINDOW_CYCLES = 256               # reference cycles of each logic window
STANDBY_WAIT = 64                 # reference cycles after the blocks turn off, before the standby window
MAX_FANOUT = 8                    # the Liberty's default_max_fanout, kept by buffer trees as the flow's repair would
TREE_BUFFER = "sg13g2_buf_2"
REF_PERIOD = 1 / F_REF

# Contributors by the analog top's instance names, and the bias legs by their nets
GROUPS = {
    "bias": ["xbias"],
    "core": ["xcoil", "xcore"],
    "banks": ["xcoarse", "xfine", "xprop"],
    "buffer": ["xbuf"],
    "dividers": ["xrail", "xdiv", "xconv", "xt1", "xt2", "xt3", "xt4", "xclk64", "xt5"],
    "detector": ["xpd"],
    "amp_det": ["xamp"],
    "decap": ["xdecap"],
}
LEGS = ["ib_vco", "ib_div", "ib_c2c", "ib_buf", "ib_amp"]
CONTRIBUTORS = ["bias", "core", "banks", "buffer", "dividers", "detector", "amp_det", "decap", "logic"]


# LOGIC NETLIST

def synthesise(folder, rtl):
    """The make target's netlist of pll_control on the kit's cells, in folder."""
    folder = Path(folder).resolve()
    done = subprocess.run(["make", "-s", "synth", f"RTL_DIR={rtl}", f"SYNTH_DIR={folder}"], cwd=ROOT,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchFailure(f"synthesis failed: {(done.stdout + done.stderr).strip()[-400:]}")
    return folder / "pll_control.json", folder / "pll_control.v"


def kit_pins(path=None):
    """Pin order of every kit cell's SPICE subcircuit."""
    text = Path(path or KIT_CELLS / "spice" / "sg13g2_stdcell.spice").read_text()
    return {match[1]: match[2].split() for match in re.finditer(r"^\.subckt\s+(\S+)\s+(.*)$", text, re.M | re.I)}


def wire_load(liberty, area):
    """Capacitance per micrometre and fanout-to-length points of the Liberty's wire-load model for an area."""
    text = Path(liberty).read_text()
    name = None
    for low, high, model in re.findall(r"wire_load_from_area\s*\(\s*([\d.e+]+)\s*,\s*([\d.e+]+)\s*,\s*(\w+)\s*\)",
                                       text):
        if float(low) <= area < float(high):
            name = model
    if name is None:
        raise BenchFailure(f"no wire-load model covers {area:.0f} um2")
    body = re.search(r'wire_load\s*\(\s*"' + re.escape(name) + r'"\s*\)\s*\{(.*?)\}', text, re.S)[1]
    capacitance = float(re.search(r"capacitance\s*:\s*([\d.e+-]+)", body)[1]) * 1e-12
    points = [(int(fanout), float(length)) for fanout, length in
              re.findall(r"fanout_length\s*\(\s*(\d+)\s*,\s*([\d.e+-]+)\s*\)", body)]
    slope = float(re.search(r"slope\s*:\s*([\d.e+-]+)", body)[1])
    return name, capacitance, sorted(points), slope


def wire_capacitance(model, fanout):
    """A net's estimated wire capacitance from its fanout, linear between the model's points."""
    _, capacitance, points, slope = model
    fanouts = [point[0] for point in points]
    lengths = [point[1] for point in points]
    if fanout <= fanouts[0]:
        length = lengths[0]
    elif fanout >= fanouts[-1]:
        length = lengths[-1] + slope * (fanout - fanouts[-1])
    else:
        length = float(np.interp(fanout, fanouts, lengths))
    return capacitance * length


class Netlist:
    """The synthesised pll_control as cells on numbered nets, from Yosys's JSON."""

    def __init__(self, path):
        module = json.loads(Path(path).read_text())["modules"]["pll_control"]
        self.ports = {name: (port["direction"], port["bits"]) for name, port in module["ports"].items()}
        self.cells = {}
        for name, cell in module["cells"].items():
            if not cell["type"].startswith("sg13g2_"):
                raise BenchFailure(f"cell {name} of type {cell['type']} is not a kit cell")
            pins = {pin: bits[0] for pin, bits in cell["connections"].items()}
            if any(len(bits) != 1 for bits in cell["connections"].values()):
                raise BenchFailure(f"cell {name} has a pin wider than one bit")
            self.cells[name] = {"type": cell["type"], "pins": pins, "directions": cell["port_directions"]}
        # Ports that the synthesis merged onto one net (two enables of the same state) take the first name.
        self.names, self.labels = {}, {}
        for port, (_, bits) in self.ports.items():
            for index, bit in enumerate(bits):
                label = port if len(bits) == 1 else f"{port}{index}"
                self.labels[label] = bit
                self.names.setdefault(bit, label)
        self.public = dict(self.names)
        for name, net in sorted(module.get("netnames", {}).items()):
            if not net.get("hide_name"):
                for index, bit in enumerate(net["bits"]):
                    self.public.setdefault(bit, name if len(net["bits"]) == 1 else f"{name}[{index}]")
        self.roots = {}

    def sinks(self):
        """Input pins on each net, as (cell, pin)."""
        found = {}
        for name, cell in self.cells.items():
            for pin, bit in cell["pins"].items():
                if cell["directions"][pin] == "input":
                    found.setdefault(bit, []).append((name, pin))
        return found

    def root(self, bit):
        """The synthesised net that a tree buffer's output stands for."""
        while bit in self.roots:
            bit = self.roots[bit]
        return bit

    def buffer_trees(self, limit=MAX_FANOUT):
        """Split every net with more than limit input pins into a tree of buffers, each driving at most limit pins."""
        added = 0
        used = [bit for cell in self.cells.values() for bit in cell["pins"].values()]
        used += [bit for _, bits in self.ports.values() for bit in bits]
        next_bit = 1 + max(bit for bit in used if isinstance(bit, int))
        for bit, pins in sorted(self.sinks().items(), key=lambda item: str(item[0])):
            if bit in ("0", "1") or len(pins) <= limit:
                continue
            level = pins
            while len(level) > limit:
                upper = []
                for start in range(0, len(level), limit):
                    name = f"tree_{added}"
                    added += 1
                    for cell, pin in level[start:start + limit]:
                        self.cells[cell]["pins"][pin] = next_bit
                    self.cells[name] = {"type": TREE_BUFFER, "pins": {"A": bit, "X": next_bit},
                                        "directions": {"A": "input", "X": "output"}}
                    self.roots[next_bit] = bit
                    upper.append((name, "A"))
                    next_bit += 1
                level = upper
        return added


def kit_verilog(folder):
    """The kit's cell models without their timing blocks, which Icarus does not take, so every delayed_ net of a
    timing check becomes its own pin."""
    text = (KIT_CELLS / "verilog" / "sg13g2_stdcell.v").read_text()
    text = re.sub(r"\bspecify\b.*?\bendspecify\b", "", text, flags=re.S)
    text = re.sub(r"^\s*wire\s+delayed_[^;]*;\s*$", "", text, flags=re.M)
    text = re.sub(r"\bdelayed_(\w+)", r"\1", text)
    path = folder / "sg13g2_cells_untimed.v"
    path.write_text(text)
    return [path, KIT_CELLS / "verilog" / "sg13g2_udp.v"]


# GATE-LEVEL RUN

INPUTS = ["ref_clk", "enable", "stby", "up", "div64", "amp_low", "amp_high", "spi_sclk", "spi_csn", "spi_mosi"]

TESTBENCH = r"""`timescale 1ps / 1fs
module tb_power;
    logic ref_clk = 1'b0;
    logic enable = 1'b0;
    logic stby = 1'b0;
    logic spi_sclk = 1'b0;
    logic spi_csn = 1'b1;
    logic spi_mosi = 1'b0;
    wire  up, div32, div64, amp_low, amp_high;
@DECLARATIONS@
    pll_control dut (.*);
    pll_model model (.*);

    localparam real SpiHalf = 80e3;
    real ref_hz = 150e6;
    real next_edge = 0.0;
    integer handle;
    bit recording = 1'b0;
    int toggles [@COUNT@];
@COUNTERS@

    initial forever begin
        next_edge += 0.5e12 / ref_hz;
        #(next_edge - $realtime) ref_clk = ~ref_clk;
    end

    // RECORD
    always @(ref_clk or enable or stby or up or div64 or amp_low or amp_high or spi_sclk or spi_csn or spi_mosi)
        if (recording) $fdisplay(handle, "in %0.3f %b", $realtime, {@INPUTS@});
    always @({@OUTPUTS@})
        if (recording) $fdisplay(handle, "out %0.3f %b", $realtime, {@OUTPUTS@});

    task automatic spi_frame(input bit write, input logic [6:0] address, input logic [15:0] data);
        logic [23:0] frame;
        frame = {write, address, data};
        spi_csn = 1'b0;
        #(SpiHalf);
        for (int k = 23; k >= 0; k--) begin
            spi_mosi = frame[k];
            #(SpiHalf) spi_sclk = 1'b1;
            #(SpiHalf) spi_sclk = 1'b0;
        end
        #(SpiHalf) spi_csn = 1'b1;
        spi_mosi = 1'b0;
        #(SpiHalf);
    endtask

    function automatic int code_for(input real target_hz);
        int  best = -1;
        real best_fine = 128.0;
        real needed;
        for (int c = 0; c < 64; c++) begin
            needed = 128.0 + (target_hz - model.frequency_of(c, 128.0, 25.0)) / model.lsb_at(c);
            if (needed >= 0.0 && needed <= 255.0 && (best < 0 || (needed - 128.0) ** 2 < (best_fine - 128.0) ** 2)) begin
                best = c;
                best_fine = needed;
            end
        end
        return best;
    endfunction

    function automatic logic [15:0] window_code(input real reference, input real celsius);
        int  coarse;
        real fine_code;
        coarse = code_for(32.0 * reference + model.drift_hz_per_c * (25.0 - celsius));
        fine_code = 128.0 + (32.0 * reference - model.frequency_of(coarse, 128.0, celsius)) / model.lsb_at(coarse);
        fine_code = fine_code < 0.0 ? 0.0 : fine_code > 255.0 ? 255.0 : fine_code;
        return {2'b00, 6'(coarse), 8'($rtoi(fine_code + 0.5))};
    endfunction

    // A window starts on the reference's own edges, which keep running when the logic's clocks stop.
    task automatic window(input string name, input int cycles);
        @(negedge ref_clk);
        #(0.25e12 / ref_hz);
        $fdisplay(handle, "window %s %0.3f", name, $realtime);
        $fdisplay(handle, "in %0.3f %b", $realtime, {@INPUTS@});
        $fdisplay(handle, "out %0.3f %b", $realtime, {@OUTPUTS@});
        $fdisplay(handle, "codes %0d %0d %0d", model.coarse_code(), fine, tail);
        foreach (toggles[k]) toggles[k] = 0;
        recording = 1'b1;
        #(cycles * 1e12 / ref_hz);
        recording = 1'b0;
@REPORT@
        $fdisplay(handle, "end %s %0.3f", name, $realtime);
    endtask

    initial begin
        int spent;
        handle = $fopen("record.txt", "w");
        model.set_temperature(25.0);
        repeat (16) @(posedge ref_clk);
        #1234.5 enable = 1'b1;
        repeat (8) @(posedge ref_clk);
        spi_frame(1'b1, 7'h09, 16'd25);
        spi_frame(1'b1, 7'h0C, window_code(147e6, -40.0));
        spi_frame(1'b1, 7'h0D, window_code(153e6, -40.0));
        spi_frame(1'b1, 7'h0E, window_code(147e6, 125.0));
        spi_frame(1'b1, 7'h0F, window_code(153e6, 125.0));
        spi_frame(1'b1, 7'h03, 16'd1);
        for (spent = 0; spent < @LOCK_LIMIT@ && lock !== 1'b1; spent++) @(posedge ref_clk);
        if (lock !== 1'b1) begin
            $fdisplay(handle, "no lock");
            $finish;
        end
        $fdisplay(handle, "lock %0.3f", $realtime);
        repeat (64) @(posedge ref_clk);
        window("locked", @CYCLES@);
        stby = 1'b1;
        for (spent = 0; spent < 1000 && bias_en !== 1'b0; spent++) @(posedge ref_clk);
        repeat (@STANDBY_WAIT@) @(posedge ref_clk);
        window("standby", @CYCLES@);
        $fdisplay(handle, "done");
        $fclose(handle);
        $finish;
    end
endmodule
"""


def testbench(netlist, cycles=WINDOW_CYCLES):
    """The gate-level testbench for this netlist's ports and flops, and its output bit order."""
    unknown = [name for name, (direction, _) in netlist.ports.items() if direction == "input" and name not in INPUTS]
    if unknown:
        raise BenchFailure(f"pll_control has inputs the power bench does not drive: {unknown}")
    outputs = [name for name, (direction, _) in netlist.ports.items() if direction == "output"]
    declarations = []
    order = []
    for name in outputs:
        bits = netlist.ports[name][1]
        declarations.append(f"    wire {f'[{len(bits) - 1}:0] ' if len(bits) > 1 else ''}{name};")
        order += [name if len(bits) == 1 else f"{name}{index}" for index in reversed(range(len(bits)))]
    cells = sorted(name for name in netlist.cells if not name.startswith("tree_"))
    counters = [f"    always @(dut.{name}.{output_pin(netlist, name)}) if (recording) toggles[{index}]++;"
                for index, name in enumerate(cells)]
    report = [f'        $fdisplay(handle, "toggles {name} %0d", toggles[{index}]);' for index, name in enumerate(cells)]
    text = TESTBENCH
    for marker, value in {"DECLARATIONS": "\n".join(declarations), "INPUTS": ", ".join(INPUTS),
                          "OUTPUTS": ", ".join(outputs), "COUNT": str(len(cells)),
                          "COUNTERS": "\n".join(counters), "REPORT": "\n".join(report), "LOCK_LIMIT": str(LOCK_LIMIT),
                          "CYCLES": str(cycles), "STANDBY_WAIT": str(STANDBY_WAIT)}.items():
        text = text.replace(f"@{marker}@", value)
    return text, order


def output_pin(netlist, name):
    outputs = [pin for pin, direction in netlist.cells[name]["directions"].items() if direction == "output"]
    if len(outputs) != 1:
        raise BenchFailure(f"cell {name} ({netlist.cells[name]['type']}) has {len(outputs)} outputs, one expected")
    return outputs[0]


def parse_record(text, outputs):
    """Windows of the gate-level record: start and end, inputs and outputs as (time, bits) changes, codes and
    each cell's output toggles, with times in seconds."""
    windows, present = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        kind = words[0]
        try:
            if kind == "window":
                present = windows[words[1]] = {"start": float(words[2]) * 1e-12, "inputs": [], "outputs": [],
                                               "toggles": {}}
            elif kind == "end":
                if present is None or words[1] not in windows:
                    raise ValueError("end without its window")
                windows[words[1]]["end"] = float(words[2]) * 1e-12
                present = None
            elif kind in ("in", "out"):
                if present is None:
                    raise ValueError("a change outside a window")
                width = len(INPUTS) if kind == "in" else len(outputs)
                if len(words[2]) != width or set(words[2]) - set("01"):
                    raise ValueError(f"{kind} vector of {len(words[2])} bits, {width} expected, or not 0 and 1")
                present["inputs" if kind == "in" else "outputs"].append((float(words[1]) * 1e-12, words[2]))
            elif kind == "codes":
                present["codes"] = tuple(int(word) for word in words[1:4])
            elif kind == "toggles":
                if present is None or len(words) != 3 or int(words[2]) < 0:
                    raise ValueError("a toggle count outside a window or not a count")
                present["toggles"][words[1]] = int(words[2])
            elif kind in ("lock", "done", "no"):
                continue
            else:
                raise ValueError("unknown line")
        except (ValueError, IndexError) as error:
            raise BenchFailure(f"record line {number} {line!r}: {error}") from None
    if "no lock" in text:
        raise BenchFailure("the gate-level logic did not lock")
    if not re.search(r"^done$", text, re.M):
        raise BenchFailure("the gate-level run did not finish")
    for name in ("locked", "standby"):
        if name not in windows or "end" not in windows[name] or "codes" not in windows[name]:
            raise BenchFailure(f"the record has no complete {name} window")
    return windows


def gate_run(folder, netlist, verilog, cycles=WINDOW_CYCLES):
    """pll_control's netlist in Icarus around the phase-domain model, from enable to lock and into standby."""
    folder = Path(folder).resolve()
    text, order = testbench(netlist, cycles)
    source = folder / "tb_power.sv"
    source.write_text(text)
    image = folder / "tb_power.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", "tb_power", "-o", str(image), str(source), str(MODEL),
                            str(verilog), *[str(path) for path in kit_verilog(folder)]], capture_output=True, text=True)
    if build.returncode != 0 or build.stderr.strip():
        raise BenchFailure(f"iverilog failed on the gate-level testbench: {build.stderr.strip()[:400]}")
    run = subprocess.run(["vvp", "-n", str(image), f"+tables={TABLES}"], cwd=folder, capture_output=True, text=True)
    (folder / "tb_power.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"FATAL|VVP ERROR|error", run.stdout + run.stderr, re.I):
        raise BenchFailure(f"the gate-level run failed: {(run.stdout + run.stderr).strip()[-400:]}")
    return parse_record((folder / "record.txt").read_text(), order), order


# LOGIC POWER FROM THE KIT'S CELL NETLISTS

CELL_LOAD = 5e-15                 # each characterised output drives this, taken back out of its energy
CLOCK_HALF = 1e-9                 # the characterisation's input toggles every CLOCK_HALF
TOGGLES = 16
SETTLE = 2e-9                     # before the first toggle: operating point and the quiet read of leakage
# The first clock cycle sets a flop's state, so the count starts half a step before the second rise and takes
# TOGGLES edges of the clock, each one a step from the window's ends.
COUNTED = (SETTLE + 1.5 * CLOCK_HALF, SETTLE + (TOGGLES + 1.5) * CLOCK_HALF)


def liberty_cells(liberty, types):
    """Input pin capacitances, output functions and the clock pin of each cell type, from the Liberty."""
    text = Path(liberty).read_text()
    found = {}
    for kind in types:
        start = re.search(r"^\s*cell\s*\(\s*\"?" + re.escape(kind) + r"\"?\s*\)\s*\{", text, re.M)
        if not start:
            raise BenchFailure(f"the Liberty has no cell {kind}")
        following = re.search(r"^\s*cell\s*\(", text[start.end():], re.M)
        body = text[start.end():start.end() + following.start()] if following else text[start.end():]
        cell = {"inputs": {}, "outputs": {}, "clock": None}
        for pin, block in re.findall(r"\bpin\s*\(\s*\"?(\w+)\"?\s*\)\s*\{(.*?)\n\s{4}\}", body, re.S):
            direction = re.search(r"direction\s*:\s*\"?(\w+)", block)[1]
            if direction == "input":
                cell["inputs"][pin] = float(re.search(r"\bcapacitance\s*:\s*([\d.e+-]+)", block)[1]) * 1e-12
                if re.search(r"\bclock\s*:\s*true", block):
                    cell["clock"] = pin
            elif direction == "output":
                function = re.search(r"function\s*:\s*\"([^\"]*)\"", block)
                cell["outputs"][pin] = function[1] if function else None
        if len(cell["outputs"]) != 1:
            raise BenchFailure(f"cell {kind} has {len(cell['outputs'])} outputs in the Liberty, one expected")
        found[kind] = cell
    return found


def evaluate(function, levels):
    """A Liberty function's output for input levels (name: 0 or 1)."""
    expression = re.sub(r"[A-Za-z_]\w*", lambda name: str(levels[name[0]]), function)
    expression = expression.replace("!", "~").replace("*", "&").replace("+", "|")
    return eval(expression, {"__builtins__": {}}) & 1


def sensitising(function, pins, pin):
    """Levels of the other pins under which the output follows pin, or None."""
    others = [name for name in pins if name != pin]
    for code in range(1 << len(others)):
        levels = {name: (code >> index) & 1 for index, name in enumerate(others)}
        if evaluate(function, levels | {pin: 0}) != evaluate(function, levels | {pin: 1}):
            return levels
    return None


def toggle_source(name, period, delay, vdd):
    """A square wave with real edges, its first edge a rise at delay."""
    return (f"v{name} {name} 0 pulse(0 {vdd:.4f} {delay:.6e} {EDGE:.3g} {EDGE:.3g} {period / 2 - EDGE:.6e} "
            f"{period:.6e})")


def characterisation_deck(corner, cells, pins):
    """One deck with a test instance of every cell type and input pin, each on its own supply, driven by kit
    buffers from shared square waves. Flops get two clock-only instances (D held low and high) and one whose Q
    toggles every cycle."""
    stop = COUNTED[1] + 0.5 * CLOCK_HALF
    # The blocks' netlist holds only the kit cells that the blocks use, so the kit's own file is read instead.
    netlist = f'.include "{corner.netlist}"'
    kit = f'.include "{KIT_CELLS / "spice" / "sg13g2_stdcell.spice"}"'
    lines = [kit if line == netlist else line
             for line in deck_head(corner, "* switching energy and leakage of the logic's kit cells")]
    lines += ["vtestbench vdd_tb 0 {vdd}",
              toggle_source("src_clock", 2 * CLOCK_HALF, SETTLE, corner.vdd),
              toggle_source("src_data", 4 * CLOCK_HALF, SETTLE + 0.5 * CLOCK_HALF, corner.vdd)]
    tests = []
    for kind, cell in sorted(cells.items()):
        order = pins[kind]
        output, function = next(iter(cell["outputs"].items()))
        if cell["clock"]:
            cases = {"clock_low": {"CLK": "clock", "D": 0, "RESET_B": 1},
                     "clock_high": {"CLK": "clock", "D": 1, "RESET_B": 1},
                     "data": {"CLK": "clock", "D": "data", "RESET_B": 1}}
            if set(cell["inputs"]) != {"CLK", "D", "RESET_B"}:
                raise BenchFailure(f"flop {kind} has pins {sorted(cell['inputs'])}, which the bench does not drive")
        elif not cell["inputs"]:
            cases = {"static": {}}
        else:
            cases = {}
            for pin in cell["inputs"]:
                levels = sensitising(function, list(cell["inputs"]), pin)
                if levels is None:
                    raise BenchFailure(f"no levels of {kind}'s other pins make its output follow {pin}")
                cases[pin] = levels | {pin: "clock"}
        for case, levels in cases.items():
            test = f"{kind}_{case}".lower()
            nodes = []
            for pin in order:
                if pin == "VDD":
                    nodes.append(f"vdd_{test}")
                elif pin == "VSS":
                    nodes.append("0")
                elif pin == output:
                    nodes.append(f"out_{test}")
                elif levels.get(pin) in ("clock", "data"):
                    nodes.append(f"{pin.lower()}_{test}")
                    lines.append(f"xdrive_{test}_{pin.lower()} {pin.lower()}_{test} src_{levels[pin]} vdd_tb 0 "
                                 "sg13g2_buf_1")
                else:
                    nodes.append("vdd_tb" if levels.get(pin) else "0")
            lines += [f"vsupply_{test} vdd_{test} 0 {{vdd}}", f"x{test} {' '.join(nodes)} {kind}",
                      f"xload_{test} out_{test} 0 cparasitic c={CELL_LOAD * 1e15:g}f"]
            tests.append((kind, case, test))
    lines += [".control", "save " + " ".join(f"i(vsupply_{test})" for _, _, test in tests),
              f"tran 2p {stop:.6e} 0 20p"]
    for _, _, test in tests:
        lines += [f"meas tran leak_{test} avg i(vsupply_{test}) from={SETTLE / 2:.6e} to={SETTLE - 0.1e-9:.6e}",
                  f"meas tran charge_{test} integ i(vsupply_{test}) from={COUNTED[0]:.6e} to={COUNTED[1]:.6e}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", tests


def cell_energies(corner, folder, cells, pins):
    """Per type: leakage current, energy of an output toggle without its load, and for flops the energy of a
    clock cycle with D held."""
    deck, tests = characterisation_deck(corner, cells, pins)
    span = COUNTED[1] - COUNTED[0]
    log = ngspice(corner, folder, deck)
    names = [test for _, _, test in tests]
    leaks, charges = measured(log, names, "leak_"), measured(log, names, "charge_")
    read = {test: (leaks[test], charges[test]) for test in names}
    vdd = corner.vdd
    edges = TOGGLES
    load = CELL_LOAD * vdd ** 2 / 2
    energies = {}
    for kind in cells:
        own = {case: read[test] for name, case, test in tests if name == kind}
        # Supply currents are negative out of a source; leakage is taken back out of every charge.
        drawn = {case: -(charge - leak * span) * vdd for case, (leak, charge) in own.items()}
        leakage = float(np.mean([-leak for leak, _ in own.values()]))
        if cells[kind]["clock"]:
            cycles = edges / 2
            clock = (drawn["clock_low"] + drawn["clock_high"]) / 2 / cycles
            # D changes once a clock cycle, so Q toggles on every rising edge
            toggle = drawn["data"] / cycles - clock - load
            energies[kind] = {"leakage": leakage, "toggle": toggle, "clock": clock}
        elif "static" in own:
            energies[kind] = {"leakage": leakage, "toggle": 0.0, "clock": 0.0}
        else:
            energies[kind] = {"leakage": leakage, "toggle": float(np.mean(list(drawn.values()))) / edges - load,
                              "clock": 0.0}
        if not all(math.isfinite(value) for value in energies[kind].values()):
            raise BenchFailure(f"the characterisation of {kind} gave {energies[kind]}")
    return energies


def net_toggles(netlist, window):
    """Toggles of every net in a window: cells' outputs from the gate-level count, inputs from the record, and
    each tree buffer's output as its input."""
    drivers = {}
    for name, cell in netlist.cells.items():
        for pin, direction in cell["directions"].items():
            if direction == "output":
                drivers[cell["pins"][pin]] = name
    toggles = {}
    for index, port in enumerate(INPUTS):
        if port not in netlist.ports:
            continue
        levels = [bits[index] for _, bits in window["inputs"]]
        toggles[netlist.ports[port][1][0]] = sum(a != b for a, b in zip(levels[:-1], levels[1:]))

    def count(bit):
        if bit in toggles:
            return toggles[bit]
        if bit in ("0", "1"):
            return 0
        driver = drivers.get(bit)
        if driver is None:
            raise BenchFailure(f"net {bit} has no driver and is not an input")
        if driver.startswith("tree_"):
            value = count(netlist.cells[driver]["pins"]["A"])
        else:
            if driver not in window["toggles"]:
                raise BenchFailure(f"the gate-level record has no toggle count for {driver}")
            value = window["toggles"][driver]
        toggles[bit] = value
        return value

    for bit in set(drivers):
        count(bit)
    return toggles


def logic_power(netlist, window, cells, energies, wires, vdd):
    """Mean power of the logic through a window, split into leakage, clock pins of flops and net toggles."""
    span = window["end"] - window["start"]
    toggles = net_toggles(netlist, window)
    sinks = netlist.sinks()
    outputs = {bit for direction, bits in netlist.ports.values() if direction == "output" for bit in bits}
    leakage = sum(energies[cell["type"]]["leakage"] for cell in netlist.cells.values()) * vdd
    clock = switching = 0.0
    clock_roots = {netlist.root(cell["pins"][cells[cell["type"]]["clock"]]) for cell in netlist.cells.values()
                   if cells[cell["type"]]["clock"]}
    domains = dict.fromkeys(clock_roots, 0.0)
    for name, cell in netlist.cells.items():
        kind = cell["type"]
        info = cells[kind]
        if info["clock"]:
            energy = toggles[cell["pins"][info["clock"]]] / 2 * energies[kind]["clock"]
            clock += energy
            domains[netlist.root(cell["pins"][info["clock"]])] += energy
        output = next(iter(info["outputs"]))
        bit = cell["pins"][output]
        load = wire_capacitance(wires, len(sinks.get(bit, [])) + (bit in outputs))
        load += sum(cells[netlist.cells[sink]["type"]]["inputs"][pin] for sink, pin in sinks.get(bit, []))
        energy = toggles.get(bit, 0) * (energies[kind]["toggle"] + load * vdd ** 2 / 2)
        switching += energy
        if netlist.root(bit) in domains:
            domains[netlist.root(bit)] += energy
    # Each clock's share: its flops' clock pins, and the toggles of its net and of its tree's buffers
    named = {netlist.public.get(bit, f"n{bit}"): energy / span for bit, energy in domains.items()}
    return {"leakage": leakage, "clock": clock / span, "switching": switching / span,
            "total": leakage + (clock + switching) / span, "clocks": named}


# ANALOG TOP WITH A SUPPLY A CONTRIBUTOR

def metered_top(text=None):
    """spice/pll_top.sp as pll_top_metered: each contributor's instances on a supply port of its own, and each
    bias leg through a port pair, so the deck can read every current through a source of its own."""
    text = text if text is not None else (ROOT / "spice" / "pll_top.sp").read_text()
    group_of = {instance: group for group, instances in GROUPS.items() for instance in instances}
    joined = re.sub(r"\n\+", " ", text)
    header = re.search(r"^\.subckt\s+pll_top\s+(.*)$", joined, re.M | re.I)
    if not header:
        raise BenchFailure("pll_top.sp has no pll_top subcircuit")
    ports = header[1].split()
    if "vdd" not in ports:
        raise BenchFailure("pll_top has no vdd port")
    body, seen = [], set()
    for line in joined[header.end():].splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".ends":
            break
        name = words[0].lower()
        seen.add(name)
        # Stages on the clock rail draw through xrail, which is metered with them
        if name.startswith("x") and "vdd" in words[1:]:
            if name not in group_of:
                raise BenchFailure(f"pll_top instance {name} on vdd belongs to no contributor")
            words = [words[0]] + [f"vdd_{group_of[name]}" if word == "vdd" else word for word in words[1:]]
        if name.startswith("x") and name != "xbias":
            words = [words[0]] + [f"{word}_in" if word in LEGS else word for word in words[1:]]
        body.append(" ".join(words))
    missing = set(group_of) - seen
    if missing:
        raise BenchFailure(f"pll_top has no instance {sorted(missing)}")
    supplies = [f"vdd_{group}" for group in GROUPS]
    legs = [f"{leg} {leg}_in" for leg in LEGS]
    return "\n".join([f".subckt pll_top_metered {' '.join(port for port in ports if port != 'vdd')} "
                      + " ".join(supplies + legs), *body, ".ends pll_top_metered"]) + "\n"


def meter_lines():
    """Sources that feed each contributor and carry each bias leg, in the deck around pll_top_metered."""
    lines = [f"vm_{group} vdd vdd_{group} 0" for group in GROUPS]
    lines += [f"vm_{leg} {leg} {leg}_in 0" for leg in LEGS]
    return lines


def metered_instance(name="xdut"):
    ports = re.search(r"^\.subckt\s+pll_top_metered\s+(.*)$", metered_top(), re.M)[1].split()
    return f"{name} {' '.join(ports)} pll_top_metered"


# ANALOG DECKS

LEAD = 12e-9                      # from the kick to the dividers' release, as in the loop bench's transistor runs
COUNTED_PERIODS = 1
MEASURED_PERIODS = 2               # one period of div64, the slowest node that switches
MARGIN = 0.2e-9
STANDBY_LEAD = 2 * REF_PERIOD
STANDBY_STEP = 20e-12             # no oscillator runs in standby, so the step follows the reference's edges


def held_sources(levels, vdd):
    return [f"v{name} {name} 0 {level * vdd:.4f}" for name, level in levels.items()]


def analog_common(corner, title):
    lines = deck_head(corner, title)
    lines += ["vvdd vdd 0 {vdd}", *meter_lines(), "iiref vdd_bias iref 20u",
              "vrefsrc refsrc 0 pulse(0 {vdd} 1 50p 50p 1n 2n)", "rref refsrc ref 100",
              metered_instance(), "xlop lo_p 0 cap_cmim w=8.16u l=8.16u", "xlon lo_n 0 cap_cmim w=8.16u l=8.16u",
              "vvss vss 0 0"]
    return lines


def code_levels(codes, enables):
    """Source levels of the codes and enables, with the tail lines and tail_en as the logic drives them."""
    coarse, fine, tail = codes
    tail = tail_lines(tail)
    tail["tail_en"] = enables["tail_en"]
    return coarse_lines(coarse) | fine_lines(fine) | tail | {
        "en": enables["bias_en"], "amp_en": enables["amp_en"], "sel_low": enables["sel_low"],
        "sel_acq": enables["sel_acq"]}


def measured(log, names, prefix):
    """Values of ngspice's own lines for measures named prefix_NAME. A measure that fails keeps its old value
    and prints no such line, so each must appear exactly once."""
    found = {}
    for name in names:
        values = re.findall(rf"^{re.escape(prefix + name)}\s*=\s*(\S+)\s+from=", log, re.M)
        if len(values) != 1:
            raise BenchFailure(f"the measure {prefix}{name} ran {len(values)} times")
        found[name] = float(values[0])
        if not math.isfinite(found[name]):
            raise BenchFailure(f"the measure {prefix}{name} is not a finite number")
    return found


def measure_lines(start, stop):
    return [f"meas tran i_{name} avg i(vm_{name}) from={start} to={stop}" for name in list(GROUPS) + LEGS]


def low_gear_step(path=TABLES):
    """The low-gear proportional step at the oscillator (Hz), from the logic bench's model tables."""
    found = re.findall(r"^prop_low_hz\s+(\S+)\s*$", Path(path).read_text(), re.M)
    if len(found) != 1:
        raise BenchFailure(f"{Path(path).name} gives prop_low_hz {len(found)} times")
    return float(found[0])


def analog_locked(corner, folder, codes, enables):
    """Every analog block on transistors at the locked codes, the reference started at the divider's own counted
    period and aligned with its edge, so the detector decides near zero phase. Each contributor's and each bias
    leg's mean current over MEASURED_PERIODS reference cycles."""
    # The count runs with the detector holding one decision, so the reference is moved by half a low-gear step
    # to the middle of the two frequencies that the decisions give, where the loop's limit cycle sits.
    shift = low_gear_step() / 2 / (F_REF * DIVIDE)
    period_guess = REF_PERIOD
    release = LEAD
    count_from = release + 1.5 * period_guess
    first_stop = release + (COUNTED_PERIODS + 2.6) * period_guess
    half = corner.vdd / 2
    lines = analog_common(corner, "* analog top on transistors in lock, a supply a contributor")
    lines += held_sources(code_levels(codes, enables), corner.vdd)
    lines += [f"vdivrst div_rst_src 0 pwl(0 {{vdd}} {release:.6e} {{vdd}} {release + EDGE:.6e} 0)",
              "xdivrst div_rst div_rst_src vdd 0 sg13g2_buf_2", ".ic v(xdut.tankp)={vdd+0.3} v(xdut.tankn)={vdd-0.3}"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "pll_top_metered.sp").write_text(metered_top())
    lines += [f'.include "{folder / "pll_top_metered.sp"}"']
    lines += [
        ".control",
        "set wr_singlescale",
        "save ref div32 up " + " ".join(f"i(vm_{name})" for name in list(GROUPS) + LEGS),
        f"stop when time = {first_stop:.6e}",
        f"tran {TMAX:.6e} {first_stop + (MEASURED_PERIODS + 3) * period_guess:.6e} 0 {TMAX:.6e}",
        # COUNT AND PLACEMENT
        f"let tnext = {count_from:.6e}",
        f"let edges = vector({COUNTED_PERIODS + 1})",
        "let k = 0",
        f"while k < {COUNTED_PERIODS + 1}",
        f"  meas tran edge when v(div32)={half:.4f} rise=1 td=$&tnext",
        "  let edges[k] = edge",
        "  let tnext = edge + 1n",
        "  let k = k + 1",
        "end",
        f"let counted = (edges[{COUNTED_PERIODS}] - edges[0]) / {COUNTED_PERIODS}",
        "let uplevel = v(up)",
        f"let held = uplevel[length(time) - 1] gt {half:.4f}",
        f"let per = counted * (1 + (2 * held - 1) * {shift:.6e})",
        f"let target = edges[{COUNTED_PERIODS}]",
        f"while target < {first_stop + MARGIN:.6e}",
        "  let target = target + per",
        "end",
        "let delay = target - 25p",
        "let width = per / 2 - 50p",
        f"alter @vrefsrc[pulse] = [ 0 {corner.vdd} $&delay 50p 50p $&width $&per ]",
        f"let last = target + {MEASURED_PERIODS + 0.5} * per",
        "stop when time = $&last",
        "resume",
        "echo placed $&target $&per $&counted",
        "let from = target",
        f"let to = target + {MEASURED_PERIODS} * per",
        *measure_lines("$&from", "$&to"),
        "wrdata run.txt v(ref) v(div32) v(up)",
        ".endc",
        ".end",
    ]
    log = ngspice(corner, folder, "\n".join(lines) + "\n")
    found = [line.split()[1:] for line in log.splitlines() if line.startswith("placed ")]
    if len(found) != 1:
        raise BenchFailure(f"the locked deck in {folder} did not place its reference once")
    target, period, counted_period = (float(value) for value in found[0])
    time_, ref, div, up = measure.read_wrdata(folder / "run.txt", 3, repeated="last")
    div_edges = measure.crossings(time_, div, half, "rise")
    counted = div_edges[div_edges >= count_from][:COUNTED_PERIODS + 1]
    if (counted.size < COUNTED_PERIODS + 1
            or abs((counted[-1] - counted[0]) / COUNTED_PERIODS - counted_period) > 1e-4 * counted_period):
        raise BenchFailure(f"the locked deck counted {counted_period * 1e9:.4f} ns, which its divider edges do not give")
    ref_edges = measure.crossings(time_, ref, half, "rise")
    ref_edges = ref_edges[(ref_edges > target - 0.1e-9) & (ref_edges < target + (MEASURED_PERIODS + 0.4) * period)]
    decisions = np.interp(ref_edges + 0.8 * period, time_, up) > half
    return {"currents": measured(log, list(GROUPS) + LEGS, "i_"), "reference_hz": 1 / period,
            "decisions": decisions.astype(int).tolist(), "span_s": MEASURED_PERIODS * period}


def analog_standby(corner, folder, codes, enables):
    """The analog top with the enables of the logic's standby, the codes held and the reference still running
    into the detector. Each contributor's and each bias leg's mean current over MEASURED_PERIODS cycles."""
    start = STANDBY_LEAD
    stop = start + MEASURED_PERIODS * REF_PERIOD
    lines = analog_common(corner, "* analog top on transistors in standby, a supply a contributor")
    lines = [line for line in lines if not line.startswith("vrefsrc")]
    lines.append(f"vrefsrc refsrc 0 pulse(0 {{vdd}} {REF_PERIOD / 4:.6e} 50p 50p {REF_PERIOD / 2 - 50e-12:.6e} "
                 f"{REF_PERIOD:.6e})")
    lines += held_sources(code_levels(codes, enables), corner.vdd)
    lines += [f"vdivrst div_rst_src 0 {enables['div_preset'] * corner.vdd:.4f}",
              "xdivrst div_rst div_rst_src vdd 0 sg13g2_buf_2"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "pll_top_metered.sp").write_text(metered_top())
    lines += [f'.include "{folder / "pll_top_metered.sp"}"']
    lines += [".control", "save " + " ".join(f"i(vm_{name})" for name in list(GROUPS) + LEGS),
              f"tran {STANDBY_STEP:.6e} {stop + 0.1e-9:.6e} 0 {STANDBY_STEP:.6e}",
              *measure_lines(f"{start:.6e}", f"{stop:.6e}"), ".endc", ".end"]
    log = ngspice(corner, folder, "\n".join(lines) + "\n")
    return {"currents": measured(log, list(GROUPS) + LEGS, "i_")}


# BENCH

def synthesis_area(folder):
    found = re.search(r"Chip area for module '\\pll_control':\s*([\d.]+)", (folder / "cells.txt").read_text())
    if not found:
        raise BenchFailure("the synthesis report gives no area")
    return float(found[1])


def levels_at_start(window, order, names):
    first = window["outputs"][0][1]
    return {name: int(first[order.index(name)]) for name in names}


def decision_changes(window, order):
    """Changes of up and of the fine code through a logic window."""
    ups = [bits[INPUTS.index("up")] for _, bits in window["inputs"]]
    fine = [tuple(bits[order.index(f"fine{bit}")] for bit in range(8)) for _, bits in window["outputs"]]
    return (sum(a != b for a, b in zip(ups[:-1], ups[1:])), sum(a != b for a, b in zip(fine[:-1], fine[1:])))


def contributions(analog, logic, vdd):
    """Milliwatts by contributor, the analog currents taken at the supply."""
    table = {group: analog[group] * vdd * 1e3 for group in GROUPS}
    table["logic"] = logic * 1e3
    return table


def table_lines(locked, standby):
    lines = ["| contributor | locked (mW) | standby (mW) |", "|---|---|---|"]
    for name in CONTRIBUTORS:
        lines.append(f"| {name} | {locked[name]:.4f} | {standby[name]:.4f} |")
    lines.append(f"| total | {sum(locked.values()):.4f} | {sum(standby.values()):.4f} |")
    return lines


def power(corner):
    """Locked and standby power by contributor. The analog top and the logic run in decks of their own whose
    powers add, because the logic's whole netlist on transistors takes hours in one deck."""
    started = time.time()
    folder = corner.folder

    # LOGIC: NETLIST, GATE-LEVEL RUN, CELL ENERGIES
    netlist_json, verilog = synthesise(folder / "synth", ROOT / "rtl")
    netlist = Netlist(netlist_json)
    windows, order = gate_run(folder, netlist, verilog)
    trees = netlist.buffer_trees()
    wires = wire_load(LIBERTY, synthesis_area(folder / "synth"))
    cells = liberty_cells(LIBERTY, sorted({cell["type"] for cell in netlist.cells.values()}))
    # The tail code is the loop bench's preset, which the model bench's tail search checks at every corner
    tail = preset_codes(corner)[0]
    energies = cell_energies(corner, folder / "cells", cells, kit_pins())
    logic = {name: logic_power(netlist, windows[name], cells, energies, wires, corner.vdd) for name in windows}
    cells_minutes = usage()[0]

    # ANALOG
    names = ["bias_en", "tail_en", "amp_en", "sel_low", "sel_acq", "div_preset"]
    enables = {name: levels_at_start(windows[name], order, names) for name in windows}
    coarse, fine, _ = windows["locked"]["codes"]
    codes = (coarse, fine, tail)
    if enables["locked"]["sel_low"] != 1 or enables["locked"]["tail_en"] != 1:
        raise BenchFailure(f"the logic is not in low gear with the tail on in its locked window: {enables['locked']}")
    locked, standby = parallel([
        (analog_locked, (corner, folder / "locked", codes, enables["locked"])),
        (analog_standby, (corner, folder / "standby", codes, enables["standby"])),
    ], workers=2)
    analog_minutes = usage()[0] - cells_minutes
    # The coarse and fine codes come from the logic's model, whose tables were taken at tt, so only there must
    # they put the reference inside its range. Elsewhere the figures are those of the same codes.
    if corner.name == "tt" and not 147e6 <= locked["reference_hz"] <= 153e6:
        raise BenchFailure(f"the locked codes put the reference at {locked['reference_hz'] / 1e6:.3f} MHz")

    # FIGURES
    table = {"locked": contributions(locked["currents"], logic["locked"]["total"], corner.vdd),
             "standby": contributions(standby["currents"], logic["standby"]["total"], corner.vdd)}
    ups, fines = decision_changes(windows["locked"], order)
    print(f"locked_mw = {sum(table['locked'].values()):.4f}")
    print(f"standby_mw = {sum(table['standby'].values()):.4f}")
    for state in ("locked", "standby"):
        for name in CONTRIBUTORS:
            print(f"{state}_{name}_mw = {table[state][name]:.4f}")
        for part in ("clock", "switching", "leakage"):
            print(f"{state}_logic_{part}_mw = {logic[state][part] * 1e3:.4f}")
        # Clocks that draw nothing in either state are left out.
        for net in sorted(logic[state]["clocks"]):
            if max(logic[other]["clocks"][net] for other in logic) >= 0.05e-6:
                label = re.sub(r"\W+", "_", net).strip("_")
                print(f"{state}_logic_tree_{label}_mw = {logic[state]['clocks'][net] * 1e3:.4f}")
        currents = (locked if state == "locked" else standby)["currents"]
        for leg in LEGS:
            print(f"{state}_{leg}_ua = {currents[leg] * 1e6:.3f}")
    print(f"tail_code = {codes[2]}")
    print(f"coarse_code = {codes[0]}")
    print(f"fine_code = {codes[1]}")
    print(f"reference_mhz = {locked['reference_hz'] / 1e6:.4f}")
    print(f"analog_decision_changes = {sum(a != b for a, b in zip(locked['decisions'][:-1], locked['decisions'][1:]))}")
    print(f"logic_window_cycles = {WINDOW_CYCLES}")
    print(f"logic_up_changes = {ups}")
    print(f"logic_fine_changes = {fines}")
    print(f"logic_cells = {len(netlist.cells) - trees}")
    print(f"tree_buffers = {trees}")
    print(f"cells_cpu_minutes = {cells_minutes:.2f}")
    print(f"analog_decks_cpu_minutes = {analog_minutes:.2f}")
    for line in table_lines(table["locked"], table["standby"]):
        print(line)
    record = {"corner": corner.name, "codes": codes, "table_mw": table, "logic": logic, "energies": energies,
              "wire_load": wires[0], "analog_locked": locked, "analog_standby": standby, "enables": enables,
              "tail_code": tail}
    (folder / "power.json").write_text(json.dumps(record, indent=1))
    (folder / "power_table.md").write_text("\n".join(table_lines(table["locked"], table["standby"])) + "\n")
    print(f"run_minutes = {(time.time() - started) / 60:.2f}")
