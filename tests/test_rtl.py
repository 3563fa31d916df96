"""Loop logic: Icarus testbenches, the co-simulation wrapper, lint and synthesis."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
CASES = ROOT / "tests" / "cases"
BENCHES = ["reset", "low_gear", "steps", "hold", "saturation", "decoder", "control_spi",
           "code_window", "count_window", "band_search", "windows", "drift_table"]

sys.path.insert(0, str(ROOT / "bench"))
import cosim  # noqa: E402


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


def run(command, **kwargs):
    return subprocess.run(command, capture_output=True, text=True, timeout=300, **kwargs)


def test_rtl_files_present():
    names = {path.name for path in RTL}
    assert {"pll_loop.sv", "pll_control.sv", "integral_path.sv", "coarse_decoder.sv",
            "clock_div2.sv"} <= names
    for path in RTL:
        text = path.read_text()
        assert text.startswith("// "), f"{path.name} must open with a one-line comment"
        assert "initial" not in text, f"{path.name} has an initial block"
        modules = re.findall(r"^module (\w+)", text, re.M)
        assert modules == [path.stem], f"{path.name} must hold module {path.stem} alone"


@pytest.mark.parametrize("bench", BENCHES)
def test_bench(bench, tmp_path):
    vvp = tmp_path / f"{bench}.vvp"
    build = run([tool("iverilog"), "-g2012", "-I", str(CASES), "-s", f"tb_{bench}",
                 "-o", str(vvp), str(CASES / f"tb_{bench}.sv")] + [str(p) for p in RTL])
    assert build.returncode == 0 and not build.stderr.strip(), build.stdout + build.stderr
    result = run([tool("vvp"), "-n", str(vvp)])
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "FAIL" not in output, output
    assert re.search(r"^PASS$", output, re.M), output


def test_cosim_packing(tmp_path):
    vvp = cosim.compile_loop(tmp_path, fine_preset=177, frac_preset=3, coarse_preset=22,
                             tail_preset=5, gear=1, hold=1)
    assert vvp.exists()

    # the bench holds reset, so every output shows its preset
    bench = tmp_path / "packing.vvp"
    build = run([tool("iverilog"), "-g2012", "-s", "tb_cosim_packing", "-o", str(bench),
                 str(CASES / "tb_cosim_packing.sv"), str(cosim.WRAPPER)]
                + [str(p) for p in RTL])
    assert build.returncode == 0 and not build.stderr.strip(), build.stdout + build.stderr
    result = run([tool("vvp"), "-n", str(bench)])
    match = re.search(r"d_out ([01]{32})", result.stdout)
    assert match, result.stdout + result.stderr
    assert len(cosim.OUTPUTS) == 32
    bits = {name: int(bit) for name, bit in zip(cosim.OUTPUTS, match.group(1))}

    assert sum(bits[f"f{k}"] << k for k in range(8)) == 177
    assert [bits[f"th{k}"] for k in range(1, 16)] == [1] * 5 + [0] * 10
    assert (bits["b1"], bits["b0"]) == (1, 0)
    assert (bits["tail3"], bits["tail2"], bits["tail1"], bits["tail0"]) == (0, 1, 0, 1)
    assert (bits["sel_acq"], bits["sel_low"]) == (0, 1)
    assert bits["clk_logic"] == 0


def test_cosim_deck_lines(tmp_path):
    lines = cosim.loop_instance(tmp_path, nodes={"ref": "ref_in", "f0": "fine0"},
                                vdd=1.14, gear=2, frac_preset=64)
    text = "\n".join(lines)
    assert "[ref_in up rst_n]" in text
    assert text.count("d_cosim simulation=\"ivlng\"") == 1
    assert "out_high=1.14" in text and "t_rise=3e-11" in text
    assert "rise_delay=1e-12" in text and "delay=1e-12" in text
    assert re.search(r"\] \[clk_logic sel_acq sel_low tail3 tail2 .* f1 fine0\] ", text)
    with pytest.raises(ValueError):
        cosim.compile_loop(tmp_path, gear=3)
    with pytest.raises(KeyError):
        cosim.deck_lines("x.vvp", nodes={"fine": "oops"})


@pytest.mark.parametrize("top", ["pll_loop", "pll_control"])
def test_verilator_lint(top):
    result = run([tool("verilator"), "--lint-only", "-Wall", "--top-module", top]
                 + [str(p) for p in RTL])
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "%Warning" not in output and "%Error" not in output, output


@pytest.mark.parametrize("top", ["pll_loop", "pll_control"])
def test_yosys_synthesis(top):
    script = (f"read_slang rtl/*.sv; synth -top {top}; "
              "select -assert-none t:$dlatch t:$_DLATCH_*; check -assert; stat")
    result = run([tool("yosys"), "-p", script], cwd=ROOT)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "0 errors, 0 warnings" in output, output
    # ABC prints this note for every mapped design, so it is the one warning allowed.
    warnings = [line for line in output.splitlines() if "warning" in line.lower()
                and "0 warnings" not in line
                and "ABC: Warning: The network is combinational" not in line]
    assert not warnings, "\n".join(warnings)


def run_control_reset(folder, rtl_files):
    vvp = folder / "control_reset.vvp"
    build = run([tool("iverilog"), "-g2012", "-I", str(CASES), "-s", "tb_control_reset", "-o", str(vvp),
                 str(CASES / "tb_control_reset.sv")] + [str(p) for p in rtl_files])
    assert build.returncode == 0 and not build.stderr.strip(), build.stdout + build.stderr
    result = run([tool("vvp"), "-n", str(vvp)])
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    checks = re.search(r"^checks = (\d+)$", output, re.M)
    match = re.search(r"^reset_unknowns = (\d+)$", output, re.M)
    assert checks and match, output
    assert int(checks.group(1)) > 2000, output
    return int(match.group(1))


def test_control_reset(tmp_path):
    assert run_control_reset(tmp_path, RTL) == 0


def test_control_reset_netlist(tmp_path):
    # the synthesised netlist on Yosys's own cell models, where unknowns spread further
    netlist = tmp_path / "pll_control_netlist.v"
    script = f"read_slang rtl/*.sv; synth -top pll_control -flatten; write_verilog -noattr {netlist}"
    result = run([tool("yosys"), "-q", "-p", script], cwd=ROOT)
    assert result.returncode == 0, result.stdout + result.stderr
    datdir = run([tool("yosys-config"), "--datdir"]).stdout.strip()
    cells = Path(datdir) / "simcells.v"
    assert cells.exists(), cells
    assert run_control_reset(tmp_path, [netlist, cells]) == 0


def test_control_reset_catches_open_output(tmp_path):
    # copy of the RTL with amp_en left undriven
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    for path in RTL:
        text = path.read_text()
        if path.name == "pll_control.sv":
            before = text
            text = text.replace(".amp_en          (amp_en),", ".amp_en          (),")
            assert text != before
        (rtl / path.name).write_text(text)
    unknowns = run_control_reset(tmp_path, sorted(rtl.glob("*.sv")))
    assert unknowns > 0


def run_standby(folder, rtl_files):
    vvp = folder / "standby.vvp"
    build = run([tool("iverilog"), "-g2012", "-I", str(CASES), "-s", "tb_standby", "-o", str(vvp),
                 str(CASES / "tb_standby.sv"), str(CASES / "pll_model.sv")] + [str(p) for p in rtl_files])
    assert build.returncode == 0 and not build.stderr.strip(), build.stdout + build.stderr
    result = run([tool("vvp"), "-n", str(vvp), f"+tables={CASES / 'model_tables_tt.txt'}"])
    return result.returncode, result.stdout + result.stderr


def test_standby(tmp_path):
    status, output = run_standby(tmp_path, RTL)
    assert status == 0, output
    cases = re.findall(r"^case (\S+) (pass|fail)", output, re.M)
    assert len(cases) >= 16, output
    assert all(verdict == "pass" for _, verdict in cases), output
    for name in ["stby_pulse_at_RESET", "stby_pulse_in_BIAS", "stby_pulse_in_START", "stby_pulse_in_SEARCH",
                 "stby_pulse_in_ACQUIRE", "stby_pulse_in_MIDDLE", "stby_pulse_in_LOCKED", "stby_dip_in_STANDBY",
                 "stby_pulse_in_WAKE", "stby_pulse_in_ERROR", "spi_in_standby", "spi_while_running"]:
        assert name in dict(cases), f"{name} did not run"
    assert re.search(r"^standby_clock_edges = 0$", output, re.M), output
    assert re.search(r"^hangs = 0$", output, re.M), output
    assert re.search(r"^PASS$", output, re.M), output


def mutated_rtl(folder, name, before, after):
    rtl = folder / "rtl"
    rtl.mkdir()
    for path in RTL:
        text = path.read_text()
        if path.name == name:
            assert before in text
            text = text.replace(before, after)
        (rtl / path.name).write_text(text)
    return sorted(rtl.glob("*.sv"))


def test_standby_catches_gate_on_stopped_clock(tmp_path):
    # the reference gate fed from the stby synchroniser, which stops with it
    rtl = mutated_rtl(tmp_path, "pll_control.sv", ".run   (!(sleeping && stby)),",
                      ".run   (!(sleeping && stby_synced)),")
    _, output = run_standby(tmp_path, rtl)
    assert re.search(r"^case sleep_and_wake fail .*hangs=", output, re.M), output


def test_standby_catches_write_toggle(tmp_path):
    # a plain toggle, which two writes in standby cancel
    rtl = mutated_rtl(tmp_path, "register_file.sv", "written <= !written_seen;", "written <= !written;")
    _, output = run_standby(tmp_path, rtl)
    assert re.search(r"^case spi_in_standby fail ", output, re.M), output
