# texpintankpll

texpintankpll is a 4.8 GHz integer-N bang-bang digital PLL, the transmit LO of a software-defined radio, on IHP SG13G2 at 1.2 V ±5% from −40 to 125 °C. A class-B LC oscillator with a bottom-pinned coarse bank runs at 32 times the 147 to 153 MHz reference. A sense-amplifier detector compares the divided oscillator with the reference on every reference edge. Its retimed decision drives a proportional varactor unit directly, and the logic at 75 MHz integrates the same decisions into the fine varactor code through a first-order ΣΔ modulator.

```
 ref ──┬──────────────► bbpd: sense amp, SR latch, retiming flop ──► prop halves ──────────┐
       │                    ▲ div32                    │ up                                │
       ├─► ÷2 = logic clock (75 MHz)                   ▼                                   ▼
       │     pll_control: sequencer, search, integral + ΣΔ, lock, SPI ──► fine coarse tail │
       │                    ▲ div64 count                                                  │
       │  cml_buf ◄── tank: vco_core + coil + coarse_bank + fine_bank + prop_bank ◄───────┘
       │  lo_p/lo_n       └─► cml_div2 ─► cml_to_cmos ─► tspc_div2 ×4 ─► div32 ─► tspc_div2 ─► div64
```

## Status

The first closed loop locks at the typical corner. The settling run (model oscillator and dividers with the transistor detector and the RTL) settles from a 30 ps offset, and the transistor runs (every analog block on transistors with the RTL) correct a +10 ps and a −10 ps offset with the right count and sign in every cycle. Every analog block exists as a first-cut transistor circuit, with the repairs of the design review's second round to the coarse bank's restore, the varactor bias dividers, the pinning node and the loop decks. The logic (`pll_control`: sequencer, band search by div64 count, gears with the learned coarse step, lock and loss of lock, code window, SPI registers, the logic side of standby and wake) is built and closes its loops around a model of the oscillator in the logic bench (`doc/logic.md`, `doc/logic-bench.md`). The loop benches still run the open-loop wrapper `pll_loop`, which shares the integral path with `pll_control`. The amplitude detector, the tail-gate buffer, the model bench, the layout of the coarse bank and the flow for the logic are not built yet. `signoff/pending` lists every row and part that is open, each with its reason.

## Results

The benches `tuning` and `loop` are `bench/pll_bench.py`, which signoff runs at every corner. The figures below come from the `signoff run signoff/pll.toml` inside `.ci/run` on a clean clone of commit 721c54c. Runs of the same benches by hand at each corner (`python3 bench/pll_bench.py BENCH --corner CORNER`) gave the same tuning figures and, at tt, the same lock. Schematic means the blocks' SPICE netlists with kit devices and estimated wire loads. No block is drawn yet, so no figure comes from an extracted layout. The settling run has the behavioural oscillator and dividers (model) with the transistor detector and the RTL. The transistor runs have every analog block on transistors with the RTL.

| row | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| bank_low, lowest frequency of coarse and fine banks (GHz) | at most 4.68 | 4.424 | 4.254 | 4.619 | bench tuning, schematic |
| bank_high, highest frequency (GHz) | at least 4.92 | 5.129 | 4.972 | 5.281 | bench tuning, schematic |
| fine_span, smallest fine range in local coarse steps | at least 2 | 2.91 | 2.59 | 3.17 | bench tuning, schematic |
| coarse step, smallest and largest (MHz) | | 7.8 to 15.4 | 7.9 to 16.0 | 7.4 to 14.1 | bench tuning, schematic |
| restore after the worst coarse step (ns) | | 16.2 | 16.5 | 14.3 | bench tuning, schematic |
| lock_typical, lock: wander over 32 cycles after the crossing (ps) | at most 20 | 0.43 | no value | no value | bench loop, settling run, model and schematic detector |
| lock_typical_transistors, lock_transistors: bad cycles | 0 | 0 | no value | no value | bench loop, transistor runs, schematic |
| model_agreement: correction rate, transistors against model (%) | at most 20 | 0.72 | no value | no value | bench loop, schematic and model |

At tt the loop bench chose coarse code 25 and fine code 125 (4.8060 GHz in the fit deck), found the detector's flip point at −22.1 ps with the divider edge from the TSPC stage (−0.24 ps against the model's divider edge), and counted 4.8048 GHz free-running on transistors, so the transistor runs took a 150.150 MHz reference. The settling run crossed zero after 154 cycles and recrossed it 11 times in the 32 judged cycles. The transistor runs started at +10.28 and −9.73 ps and corrected at 0.165 ps a cycle, against 0.164 ps a cycle for the model at the same codes. The count and the tank deck still differ by 1.03 MHz (`doc/notes/loop-deck-agreement.md`).

The planted fault `tests/faults/detector_inputs_swapped.patch` (reference and divider swapped at the detector) must fail row lock_typical_transistors. In that CI run the loop bench stopped on a log line that it did not yet accept, an OSDI model's warning printed on the same line as the recovered singular-matrix warning of the operating point, so signoff saw no catch and the run ended SIGNOFF FAIL. The bench now accepts that line. Read from the same run's data, the two step decks under the fault took the wrong decision in all 20 cycles.

The loop bench gives no value at slow and fast yet. In runs by hand of the bench at each corner (schematic), its fit deck drifts beyond the 10% of its smallest step that the fit allows, 47.6 against 10.3 kHz at slow and 13.9 against 11.3 kHz at fast, because its first changes still sit in the tank's start-up drift (`doc/notes/loop-fit-split.md`). The fast corner's earlier stop on a time step too small at the prop bank's driver node is mended by an RC on every varactor line (`doc/notes/fine_bank-switching-timestep.md`). Both corners stand in `signoff/pending`.

Each bench prints its own CPU minutes and peak memory, and `.ci/run` prints them by bench and corner. In that CI run the tuning bench took 19 CPU-minutes a corner, the loop bench 41, 36 and 32 CPU-minutes at tt, slow and fast, and the spec check 26 minutes of wall time with all six runs side by side, before the faults check reran the loop bench at tt. The whole run is over the 30 minutes and near the 200 CPU-minutes that CI aims at (`signoff/pending`, `ci_budget`).

![tuning](doc/tuning.png)

![settling run at tt](doc/settling.png)

Both plots are drawn by `tools/plots.py` from the benches' records (`make plots`, or `tools/plots.py --signoff` after a signoff run).

Block figures from the block testbenches (`tools/run_deck bench/NAME_tb.sp CORNER`, schematic):

| block | figure | value | testbench |
|---|---|---|---|
| coarse_bank | settled step 27 to 28, restore to 0.1 MHz, lowest floating node | 12.3 MHz, 9.6 ns, −20.5 mV at tt; 14.8 ns and −24.4 mV at slow; 8.2 ns and −30.0 mV at fast | `bank_restore_tb.sp` |
| fine_bank | bias back within 1 mV after the worst code change (128 to 0) | 10.6 ns at tt, 11.4 ns at slow, 9.8 ns at fast | `varactor_tb.sp` |
| prop_bank | bias back within 1 mV after the worst change | 6.3 ns at tt, 6.6 ns at slow, 5.9 ns at fast | `varactor_tb.sp` |
| dividers | div32 and div64 from 4.4, 4.8 and 5.2 GHz with 0.35 to 0.62 V a side | exactly 32 and 64 input cycles | `divider_tb.sp`, tt, slow, fast |
| cml_div2 and cml_to_cmos | supply current | 1.56 and 0.53 mA | `divider_tb.sp`, tt |
| cml_buf | LO swing into 100 fF a side, differential peak to peak | 0.94 V (0.83 V at 0.35 V input) | `divider_tb.sp`, tt |
| tspc_div2 | five stages together | 0.14 mW | `divider_tb.sp`, tt |
| fine_bank | LSB, range | 0.137 MHz, 37.6 MHz (on a stand-in core) | `varactor_tb.sp`, tt |
| prop_bank | low-gear unit, acquisition unit | 0.254 MHz, 8.38 MHz (on a stand-in core) | `varactor_tb.sp`, tt |
| fine_bank and prop_bank | largest gate to control and gate voltage while codes toggle, lines through their RC | 0.97 V and 1.19 V at fast | `varactor_tb.sp`, fast |
| bbpd | power at 150 MHz | 0.075 mW | `bbpd_tb.sp`, tt |

The divider, detector and tank testbenches were not rerun after the banks and the bias changed, and the crossings of the specification's ranges have not been run yet. The coarse bank restore figures come from its testbench before the pinning diode was made stiffer.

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
| `rtl/` | synthesisable SystemVerilog of the logic, `pll_control` and the co-simulation wrapper `pll_loop` |
| `model/` | the OpenVAF phase-domain oscillator with its divide-by-32 |
| `bench/` | the command benches (`pll_bench.py` with `tuning.py`, `loop.py`, `detector.py`, `tank.py` and `decks.py`, and `logic.py`), block testbenches (`*_tb.sp`), measurement and co-simulation code |
| `tests/` | pytest, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review, design notes, plots |
