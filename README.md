# texpintankpll

texpintankpll is a 4.8 GHz integer-N bang-bang digital PLL, the transmit LO of a software-defined radio, on IHP SG13G2 at 1.2 V ±5% from −40 to 125 °C. A class-B LC oscillator with a bottom-pinned coarse bank runs at 32 times the 147 to 153 MHz reference. A sense-amplifier detector compares the divided oscillator with the reference on every reference edge. Its retimed decision drives a proportional varactor unit directly, and the logic at 75 MHz integrates the same decisions into the fine varactor code through a first-order ΣΔ modulator.

```
 ref ──┬──────────────► bbpd: sense amp, SR latch, retiming flop ──► prop halves ──────────┐
       │                    ▲ div32                    │ up                                │
       ├─► ÷2 = logic clock (75 MHz)                   ▼                                   ▼
       │     pll_loop: deserialiser, integral path, ΣΔ ──► fine[7:0] coarse tail          │
       │                                                                                   │
       │  cml_buf ◄── tank: vco_core + coil + coarse_bank + fine_bank + prop_bank ◄───────┘
       │  lo_p/lo_n       └─► cml_div2 ─► cml_to_cmos ─► tspc_div2 ×4 ─► div32 ─► tspc_div2 ─► div64
```

## Status

The first closed loop is built: every analog block as a first-cut transistor circuit, the integral path of the logic, and the phase-domain model of the oscillator and divider. The start-up sequencer, band search, lock detection, registers, standby, the layout of the coarse bank and the flow for the logic are not built yet. `signoff/pending` lists every row and part that is open, each with its reason.

## Results

RESULTS_TABLE

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, OpenVAF, Icarus Verilog, Verilator, Yosys with read_slang, Python 3 with the packages in `requirements.txt`, the IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off command `signoff`. `signoff run signoff/pll.toml` runs every bench at the typical, slow and fast corners and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

On a fresh machine, the main job (build, then the loop bench at the typical corner) and the tests are:

```
pip install -r requirements.txt && make
pip install -r requirements.txt && python3 -m pytest -q tests
```

`.ci/run` builds everything from source, runs the tests and then `signoff run` on each configuration in `signoff/`.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, `pll_top.sp` wiring them, the coil model in `spice/models/` |
| `rtl/` | synthesisable SystemVerilog of the loop logic |
| `model/` | the OpenVAF phase-domain oscillator with its divide-by-32 |
| `bench/` | the command benches (`pll_bench.py`), block testbenches (`*_tb.sp`), measurement and co-simulation code |
| `tests/` | pytest, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review, design notes, plots |
