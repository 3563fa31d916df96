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

The figures below come from the first `signoff run signoff/pll.toml` of this design, whose benches `tuning` and `loop` are `bench/pll_bench.py`. Schematic means the blocks' SPICE netlists with kit devices and estimated wire loads; no block is drawn yet, so no figure comes from an extracted layout. The settling run has the behavioural oscillator and dividers (model) with the transistor detector and the RTL; the transistor run has every analog block on transistors with the RTL.

| row | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| bank_low, lowest frequency of coarse and fine banks (GHz) | at most 4.68 | 4.366 | 4.195 | 4.557 | bench tuning, schematic |
| bank_high, highest frequency (GHz) | at least 4.92 | 5.170 | 5.010 | 5.319 | bench tuning, schematic |
| fine_span, smallest fine range in local coarse steps | at least 2 | 1.53 | 1.40 | 1.88 | bench tuning, schematic; unmet |
| coarse step, smallest and largest (MHz) | | 3.8 to 24.7 | 4.3 to 25.5 | 4.8 to 20.6 | bench tuning, schematic |
| fine range, smallest over the codes (MHz) | | 29.2 | 26.3 | 30.5 | bench tuning, schematic |
| lock_typical and lock_typical_transistors | 20 ps, 0 bad cycles | not reached | | | bench loop: stops at the free-running count |
| lock, lock_transistors, model_agreement | | not reached | not reached | not reached | bench loop |

The loop bench does not lock yet. At tt the free-running count on transistors ran 13.6 MHz below the tank bench at the same codes and asked for a fine code outside the bank (`doc/notes/loop-deck-agreement.md`). At slow the fitted low-gear half came out with the wrong sign, and at fast a tank run stopped on a time step too small. The bench tuning took about 25 minutes a corner and the loop bench about 55 minutes at tt before it stopped, with the three corners running side by side on 8 cores. The spec check of that CI run took 54 minutes.

![tuning](doc/tuning.png)

Block figures from the block testbenches (`tools/run_deck bench/NAME_tb.sp CORNER`, schematic) at tt:

| block | figure | value | testbench |
|---|---|---|---|
| dividers | div32 and div64 from 4.4, 4.8 and 5.2 GHz with 0.35 to 0.62 V a side | exactly 32 and 64 input cycles | `divider_tb.sp`, tt, slow, fast |
| cml_div2 and cml_to_cmos | supply current | 1.56 and 0.53 mA | `divider_tb.sp`, tt |
| cml_buf | LO swing into 100 fF a side, differential peak to peak | 0.94 V (0.83 V at 0.35 V input) | `divider_tb.sp`, tt |
| tspc_div2 | five stages together | 0.14 mW | `divider_tb.sp`, tt |
| fine_bank | LSB, range | 0.137 MHz, 37.6 MHz (on a stand-in core) | `varactor_tb.sp`, tt |
| prop_bank | low-gear unit, acquisition unit | 0.231 MHz, 8.41 MHz (on a stand-in core) | `varactor_tb.sp`, tt |
| bbpd | power at 150 MHz | 0.075 mW | `bbpd_tb.sp`, tt |

The block testbenches were run once each while the blocks were designed; the tank, varactor and detector benches were not rerun after the oscillator core changed, and the crossings of the specification's ranges have not been run yet.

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
