"""Build the loop logic for d_cosim and return the ngspice lines that place it."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL_FILES = ("clock_div2.sv", "coarse_decoder.sv", "decision_deserialiser.sv",
             "integral_path.sv", "pll_loop.sv", "reset_sync.sv")
WRAPPER = ROOT / "bench" / "cosim" / "pll_loop_cosim.sv"

INPUTS = ("ref", "up", "rst_n")

# Same order as d_out in the wrapper, MSB first.
OUTPUTS = (
    ("clk_logic", "sel_acq", "sel_low", "tail3", "tail2", "tail1", "tail0", "b1", "b0")
    + tuple(f"th{k}" for k in range(15, 0, -1))
    + tuple(f"f{k}" for k in range(7, -1, -1))
)

PRESET_LIMITS = {
    "fine_preset": 255,
    "frac_preset": 255,
    "coarse_preset": 63,
    "tail_preset": 15,
    "gear": 2,
    "hold": 1,
    "close_after": 65535,
    "held": (1 << len(OUTPUTS)) - 1,
}


def compile_loop(folder, fine_preset=128, frac_preset=0, coarse_preset=32,
                 tail_preset=4, gear=0, hold=0, close_after=0, held=0, name="pll_loop"):
    """Compile the wrapper with the given presets into folder/name.vvp."""
    settings = dict(fine_preset=fine_preset, frac_preset=frac_preset,
                    coarse_preset=coarse_preset, tail_preset=tail_preset,
                    gear=gear, hold=hold, close_after=close_after, held=held)
    for key, value in settings.items():
        if not 0 <= int(value) <= PRESET_LIMITS[key]:
            raise ValueError(f"{key} = {value} is outside 0..{PRESET_LIMITS[key]}")

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vvp = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-s", "pll_loop_cosim", "-o", str(vvp)]
    for key, value in settings.items():
        command.append(f"-Ppll_loop_cosim.{key.upper()}={int(value)}")
    command.append(str(WRAPPER))
    command += [str(ROOT / "rtl" / file) for file in RTL_FILES]

    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or result.stderr.strip():
        raise RuntimeError("iverilog failed:\n" + result.stdout + result.stderr)
    return vvp


def held_mask(held):
    """The wrapper's HELD parameter for a set of output names."""
    unknown = set(held) - set(OUTPUTS)
    if unknown:
        raise KeyError(f"unknown loop outputs: {sorted(unknown)}")
    return sum(1 << (len(OUTPUTS) - 1 - index) for index, signal in enumerate(OUTPUTS) if signal in held)


def held_values(log, held):
    """The levels of the held lines that the wrapper printed at its start, by name."""
    found = re.findall(r"^held lines ([01]+)\s*$", log, re.M)
    if len(found) != 1 or len(found[0]) != len(OUTPUTS):
        raise ValueError("the loop logic did not print its held lines once")
    return {signal: int(bit) for signal, bit in zip(OUTPUTS, found[0]) if signal in held}


def deck_lines(vvp, nodes=None, vdd=1.2, edge=30e-12, name="pll_loop", bridged=None):
    """Return the bridge and d_cosim lines for one loop instance.

    nodes maps a signal name (ref, up, rst_n, f0..f7, th1..th15, b0, b1,
    tail0..tail3, sel_low, sel_acq, clk_logic) to the analog node the caller
    uses. A signal left out keeps its own name as the node name. Only the
    outputs in bridged (every output when None) get a dac bridge; the others
    end on digital nodes of their own. ngspice lowercases the model card, so
    the compiled file is named without its folder, and the deck must run in
    the folder that holds it.
    """
    nodes = dict(nodes or {})
    unknown = set(nodes) - set(INPUTS) - set(OUTPUTS)
    if unknown:
        raise KeyError(f"unknown loop signals: {sorted(unknown)}")

    def node(signal):
        return nodes.get(signal, signal)

    def digital(signal):
        return f"{name}_{signal}_d"

    bridged = OUTPUTS if bridged is None else [s for s in OUTPUTS if s in set(bridged)]
    analog_in = " ".join(node(s) for s in INPUTS)
    digital_in = " ".join(digital(s) for s in INPUTS)
    digital_out = " ".join(digital(s) for s in OUTPUTS)
    bridged_digital = " ".join(digital(s) for s in bridged)
    analog_out = " ".join(node(s) for s in bridged)
    threshold = vdd / 2

    return [
        f"* {name} loop logic in Icarus",
        f"a{name}_in [{analog_in}] [{digital_in}] {name}_adc",
        f".model {name}_adc adc_bridge in_low={threshold:.4g} in_high={threshold:.4g}"
        " rise_delay=1e-12 fall_delay=1e-12",
        f"a{name} [{digital_in}] [{digital_out}] {name}_logic",
        f'.model {name}_logic d_cosim simulation="ivlng" sim_args=["{Path(vvp).name}"] delay=1e-12',
    ] + ([
        f"a{name}_out [{bridged_digital}] [{analog_out}] {name}_dac",
        f".model {name}_dac dac_bridge out_low=0 out_high={vdd:.4g}"
        f" t_rise={edge:.3g} t_fall={edge:.3g}",
    ] if bridged else [])


def loop_instance(folder, nodes=None, vdd=1.2, name="pll_loop", bridged=None, **presets):
    """Compile with the presets and return the deck lines in one step."""
    vvp = compile_loop(folder, name=name, **presets)
    return deck_lines(vvp, nodes=nodes, vdd=vdd, name=name, bridged=bridged)


if __name__ == "__main__":
    print("\n".join(loop_instance(os.getcwd())))


# PLL_CONTROL IN D_COSIM

CONTROL_WRAPPER = ROOT / "bench" / "cosim" / "pll_control_cosim.sv"
CONTROL_INPUTS = ("ref", "enable", "stby", "up", "div64", "amp_low", "amp_high", "spi_sclk", "spi_csn", "spi_mosi")

# Same order as d_out in the wrapper, MSB first.
CONTROL_OUTPUTS = (
    ("state3", "state2", "state1", "state0", "lock", "amp_en", "div_preset", "sel_acq", "sel_low")
    + tuple(f"t{k}" for k in range(3, -1, -1))
    + tuple(f"c{k}" for k in range(5, -1, -1))
    + tuple(f"f{k}" for k in range(7, -1, -1))
)


def compile_control(folder, name="pll_control"):
    """Compile the pll_control wrapper into folder/name.vvp."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vvp = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-s", "pll_control_cosim", "-o", str(vvp), str(CONTROL_WRAPPER)]
    command += sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or result.stderr.strip():
        raise RuntimeError("iverilog failed:\n" + result.stdout + result.stderr)
    return vvp


def control_lines(vvp, nodes=None, name="pll_control"):
    """The d_cosim line and its model card for pll_control, on digital nodes only.

    nodes maps an input or output name to the caller's digital node; a name left out gets the node
    name_signal. The deck bridges what it needs, and must run in the folder that holds the compiled file.
    """
    nodes = dict(nodes or {})
    unknown = set(nodes) - set(CONTROL_INPUTS) - set(CONTROL_OUTPUTS)
    if unknown:
        raise KeyError(f"unknown control signals: {sorted(unknown)}")

    def node(signal):
        return nodes.get(signal, f"{name}_{signal}")

    return [
        f"a{name} [{' '.join(node(s) for s in CONTROL_INPUTS)}] [{' '.join(node(s) for s in CONTROL_OUTPUTS)}]"
        f" {name}_logic",
        f'.model {name}_logic d_cosim simulation="ivlng" sim_args=["{Path(vvp).name}"] delay=1e-12',
    ]
