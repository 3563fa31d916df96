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

The loop locks at the typical, slow and fast corners. The oscillator is fed from a PTAT-free mirror of iref, its 4-bit tail trim is driven from a buffered copy of the replica node, and the sequencer's tail search against the amplitude detector (`amp_det`) chooses the tail code in START, so the swing settles within about 12 ns and stays in the detector's window at each corner's temperature and 40 °C away. In every corner's loop bench the settling run (model oscillator and dividers with the transistor detector and the RTL) settles from a 20 ps offset, and one transistor run (every analog block on transistors with the RTL) corrects a +10 ps and then a −10 ps offset with the right count and sign in every cycle. The logic (`pll_control`) closes its loops around a model of the oscillator in the logic bench (`doc/logic.md`, `doc/logic-bench.md`): coarse and fine codes change on one edge with a learned step for each kind of transition, the wake applies a drift table's predicted shift, and no clock runs in the logic in standby, where the SPI port and the registers run on spi_sclk. The loop benches run the open-loop wrapper `pll_loop`, which shares the integral path with `pll_control`. The stress bench judges every thin-oxide device of the analog top at every corner and still finds devices above 1.26 V, the largest in the detector's latch, and the power bench meets both power rows at tt. The model runs of the model bench (cold lock, relock, the noisy low-gear run), the pinning and spur benches, the layout of the coarse bank and the flow for the logic are not built yet. `signoff/pending` lists every row and part that is open, each with its reason.

## Results

The benches `model`, `loop` and `stress` are `bench/pll_bench.py`, which signoff runs at every corner, `power` runs at tt alone, and `logic` is `bench/logic.py`, which runs at no corner. The figures below come from the `signoff run signoff/pll.toml` inside `.ci/run` on a clean clone of commit 5a46db2, whose spec check ended OPEN with every failure on the pending list. Schematic means the blocks' SPICE netlists with kit devices and estimated wire loads. No block is drawn yet, so no figure comes from an extracted layout. The settling run has the behavioural oscillator and dividers (model) with the transistor detector and the RTL. The transistor run has every analog block on transistors with the RTL. The logic bench runs `pll_control` in Icarus against a phase-domain model whose tables come from the model bench's records at tt (`doc/logic-bench.md`).

| row | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| bank_low, lowest frequency of coarse and fine banks (GHz) | at most 4.68 | 4.423 | 4.242 | 4.576 | bench model (tuning part), schematic |
| bank_high, highest frequency (GHz) | at least 4.92 | 5.117 | 4.956 | 5.220 | bench model (tuning part), schematic |
| fine_span, smallest fine range in local coarse steps | at least 2 | 2.92 | 2.58 | 3.31 | bench model (tuning part), schematic |
| coarse step, smallest and largest (MHz) | | 7.7 to 15.0 | 7.9 to 15.7 | 7.2 to 13.6 | bench model (tuning part), schematic |
| restore after the worst coarse step (ns) | | 7.9 | 12.0 | 6.3 | bench model (tuning part), schematic |
| tail code chosen at coarse 32, fine 128 (corner's temperature, 40 °C inward) | | 4, 4 | 7, 7 | 4, 4 | bench model, tail search against the transistor amp_det, schematic |
| swing a side at that code (V) | 0.4 to 0.62 | 0.521, 0.515 | 0.483, 0.557 | 0.583, 0.575 | bench model, schematic |
| swing settled to 1% after the kick, the last code change and the detector's turn-off (ns) | under 20 | 5.8 | 12.1 | 3.3 | bench model, schematic |
| drift at the START codes for 40 °C (MHz) | | −24.6 | −13.9 | −17.7 | bench model, schematic |
| lock_typical, lock: wander over 32 cycles after the crossing (ps) | at most 20 | 0.683 | 0.573 | 0.854 | bench loop, settling run, model and schematic detector |
| lock_typical_transistors, lock_transistors: bad cycles | 0 | 0 | 0 | 0 | bench loop, transistor run, schematic |
| model_agreement: correction rate, transistors against model (%) | at most 20 | 7.38 | 9.14 | 4.02 | bench loop, schematic and model |
| fit residual against 10% of the smallest step (kHz) | | 3.95 | 1.18 | 3.53 | bench loop, schematic |
| count against the tank deck at the same codes (MHz) | | 0.022 | 0.024 | 0.013 | bench loop, schematic |
| oxide_stress: largest voltage across a thin-oxide device (V) | at most 1.26 | 1.426 | 1.343 | 1.509 | bench stress, schematic, pending |
| locked_power (mW) | at most 36 | 27.54 | | | bench power, schematic and synthesised logic |
| standby_power (mW) | at most 0.3 | 0.121 | | | bench power, schematic and synthesised logic |
| logic_bench: failed cases (listed misses apart) | 0 | 0 (6 listed) | | | bench logic, RTL and model |
| logic_reset: unknown outputs after reset | 0 | 0 | | | bench logic, RTL in Icarus |
| out_of_range: cases without the error flag or with lock | 0 | 0 | | | bench logic, RTL and model |
| out_of_range_cases | at least 4 | 6 | | | bench logic |

The loop bench starts at the preset codes of `make loop-codes` (`bench/corners/loop_codes.json`): tail codes 4, 7 and 4 at tt, slow and fast from the logic's tail search at the START codes, coarse 25, 10 and 38 with fine codes 133, 133 and 97 from a coarse scan at that tail code, and the detector's flip point (−24.09, −42.39 and −15.85 ps), from which the transistor run places its steps while the bench measures the flip point again beside it (−24.17, −42.77 and −17.68 ps in the run). The model bench's tail search fails when its code differs from the table's, and it chose the same codes in the run. The transistor runs took references of 150.024, 150.156 and 149.997 MHz from their own count, 1.5 divider periods after the release, which agreed with the tank deck at the same codes within 0.022, 0.024 and 0.013 MHz. The settling runs, from a 20 ps offset, crossed zero after 106, 118 and 85 cycles and the detector reversed 10, 8 and 8 times in the 32 judged cycles. Each transistor run corrects a +10 ps step and then, in the same deck, a −10 ps step, at 0.168, 0.156 and 0.194 ps a cycle against 0.156, 0.143 and 0.203 ps a cycle for the model at the same codes. The clock rail of TSPC stages 1 to 3 now settles within 0.2 mV 5 to 6 ns after the release (design note "clock_rail: the rail stepped at the dividers' release").

The model bench settles the swing after each event on its own (the kick, the last code change and the detector's turn-off), since the detector's bias leg turns off with amp_en after the last read and moves the swing by more than 1% for about 4 ns (design note "Swing settling read across the detector's turn-off"). The tail trim now has 24 always-on units and 17-unit steps, so code 15 draws 3.04 times code 0 at slow, 5.9 times at tt and 8.6 times at fast, and the swing stays in its window over every coarse code that can lock at each corner and 40 °C away (design note "Tail trim short of 2.7 times at slow").

In the logic bench of the CI run of fdead17 the worst cold lock took 64.66 µs and the worst wake to the lock flag 1.86 µs, with no failed case and six listed misses. The oscillator's drift from −40 to 140 °C has since been measured at tt (`make drift-curve`, schematic, 51.1 CPU-minutes): at the tail code the search chooses at each temperature it falls 120.5 MHz and leaves the straight line through the trims at −40 and 125 °C by up to 7.4 MHz, and one tail code moves the frequency by 5 to 18 MHz. On that curve the logic bench's wakes relock in 1.28 to 1.86 µs, and on the straight drift in 1.24 to 1.57 µs. The first wakes at a new temperature on an assumed curve of the first schematic's shape take up to 5.81 µs and stay listed (`tests/cases/logic_misses.txt`, pending `relock_curve`). The logic there is that of commit 30c4e44, where the wake's shift is clamped to two fine ranges, MIDDLE holds its integral while it pulls in the phase it inherits, and the window margin is written from the curve. The worst phase excursion of a coarse step from lock is 0.8 ps, the longest entry into STANDBY 56.6 ns, and no clock edge runs in the logic while it sleeps. The logic bench's tables and the drift curve were taken before the tail trim was widened, at tail code 2 at tt with −23.4 MHz for 40 °C; the model bench now chooses tail code 4 there and measures −24.6 MHz, and the tables have not been taken again.

Each bench prints its own CPU minutes and peak memory, and `.ci/run` prints them by bench and corner. In the CI run of 5a46db2 the model bench took 25.9, 28.2 and 26.6 CPU-minutes at tt, slow and fast, the loop bench 29.5, 28.8 and 28.6, the stress bench 4.1, 3.5 and 4.2, the power bench 7.1 at tt and the logic bench 0.8. The spec check took 1665 s and the faults check 885 s after it, with the detector fault's rerun of the loop bench at 26.1 CPU-minutes, and the tests ran beside them. The benches took 213.9 CPU-minutes and the whole run 2583 s, against 250.0 and 2558 s for fdead17, still over the 200 CPU-minutes and the 30 minutes that CI aims at (`signoff/pending`, `ci_budget`). The loop bench's transistor run is now one deck with both steps, which saves CPU but is the chain that the faults check waits for. Both planted faults were caught: with the detector's inputs swapped the transistor run at tt read 20 bad cycles (`tests/faults/detector_inputs_swapped.patch`), and the code window's fast bound inverted failed the logic bench (`tests/faults/window_fast_bound_inverted.patch`). The cuts made and tried are in the design notes "Loop and model benches cut towards the CI budget" and "Power bench over its CPU budget".

![tuning](doc/tuning.png)

![settling run at tt](doc/settling.png)

Both plots are drawn by `tools/plots.py` from the benches' records (`make plots`, or `tools/plots.py --signoff` after a signoff run), here from the CI run of 9e92597.

Block figures from the block testbenches (`tools/run_deck bench/NAME_tb.sp CORNER`, schematic), run at tt and, for the wake, at every corner. The tail trim was widened after the tank and wake runs (24 always-on units and 17-unit steps), and those rows have not been run again:

| block | figure | value | testbench |
|---|---|---|---|
| vco_core | swing a side at coarse 32, tail codes 0, 2, 4 | 0.438, 0.555, 0.640 V (7.2, 9.3, 11.2 mA) at tt | `tank_tb.sp`, before the trim was widened |
| vco_core | swing a side at coarse 0 and 63 | 0.460 V (code 0) to 0.865 V (code 15) at coarse 0; 0.416 V (code 0) to 0.735 V (code 8) at coarse 63, tt | `tank_tb.sp`, before the trim was widened |
| vco_core | swing settled to 1% after the kick | 4.8 to 5.9 ns at tt | `tank_tb.sp`, before the trim was widened |
| bias and vco_core | tail current within 1% after wake, coarse 25, tail code 2 | 15.9 ns at tt, 22.7 ns at slow, 14.6 ns at fast | `wake_tb.sp`, before the trim was widened |
| bias and vco_core | vpin within 0.5 mV after wake, largest excursion | 16.9, 40.2 and 14.6 ns; 89, 107 and 74 mV at tt, slow and fast (slow rerun on bf1605b) | `wake_tb.sp` |
| bias, vco_core, coarse_bank | standby current | 53.6 µA at tt (bias 34.1, of which iref 20), 52.6 at slow, 56.2 at fast | `wake_tb.sp` |
| bias | standby current at −40 and 125 °C | 34.0 and 34.2 µA at tt, 33.2 and 33.5 at slow, 34.9 and 35.2 at fast | `wake_tb.sp` |
| amp_det | low and high thresholds, swing a side, A rising | 0.483 and 0.600 V at tt with the bias leg on amp_en (0.465 and 0.578 V before it); 0.475 and 0.595 V at slow and 0.458 and 0.567 V at fast before it | `amp_det_tb.sp` |
| amp_det | response to a 0.1 V step of the swing, power | 10 to 26 ns; 0.053 to 0.059 mW | `amp_det_tb.sp`, every corner |
| coarse_bank | settled step 27 to 28, restore to 0.1 MHz in 24-period windows, overshoot, lowest floating node, at the logic's tail codes (4, 7, 4) | 12.32 MHz, 6.84 ns, 2.38 MHz, −63.6 mV at tt; 12.82 MHz, 11.05 ns, 2.29 MHz, −53.7 mV at slow; 11.49 MHz, 5.25 ns, 0.73 MHz, −70.4 mV at fast | `bank_restore_tb.sp` |
| fine_bank | bias back within 1 mV after the worst code change (128 to 0) | 10.6 ns at tt, 11.4 ns at slow, 9.8 ns at fast | `varactor_tb.sp` (not rerun) |
| prop_bank | bias back within 1 mV after the worst change | 6.3 ns at tt, 6.6 ns at slow, 5.9 ns at fast | `varactor_tb.sp` (not rerun) |
| dividers | div32 and div64 with 0.35 to 0.62 V a side | exactly 32 and 64 input cycles at tt (slow and fast from an earlier run) | `divider_tb.sp` |
| cml_div2, cml_to_cmos, cml_buf | supply current | 1.56, 0.53 and 4.24 mA at tt | `divider_tb.sp` |
| cml_buf | LO swing into 100 fF a side, differential peak to peak | 0.94 V (0.83 V at 0.35 V input) at tt | `divider_tb.sp` |
| bbpd | offset, hysteresis, power at 150 MHz | −0.23 ps, −0.86 ps, 0.075 mW at tt | `bbpd_tb.sp` |
| tank | coarse step of each kind with the fine code moved on the same edge (28 to 25 and back, fine by the table's step) | phase excursion at most 1.66 ps, frequency at most 18.9 MHz off for under a nanosecond, settled frequency within 0.30 MHz of the one before, at tt | `make coarse-step` (`bench/coarse_step.py`, schematic tank, 9.4 CPU-minutes) |

A rerun of the tank testbench at tt on 72961b9 read 0.386 and 0.530 V a side at coarse 25 with tail codes 2 and 4, and stopped at tail code 0, which no longer oscillates at tt with the widened trim; its code list predates the trim (`signoff/pending`, `tank_testbench`). The bank restore testbench shows the nodes of the cells that turn off dipping to −63.6 mV at tt, −53.7 mV at slow and −70.4 mV at fast at the logic's tail codes, below the −50 mV of the floating-node rows, which the pinning bench (not built yet) will judge at every corner. The crossings of the specification's ranges have not been run yet.

## Power

The power bench (`bench/pll_bench.py power`, bench `power`) gives the rows locked_power and standby_power at tt. It runs the analog top and the logic in separate decks whose powers add, because the logic's netlist on transistors is far too slow in one deck (design note "Logic power: the whole netlist on transistors was not kept").

- The analog decks run every block's schematic on transistors from a copy of `spice/pll_top.sp` in which each contributor has a supply of its own and each bias leg runs through a meter. The bias's share includes iref (20 µA from vdd). In lock the tail code is the loop bench's preset (`make loop-codes`), which the model bench's tail search against the transistor amplitude detector at the START codes checks at tt, the coarse and fine codes come from the logic's lock, and the reference is started at the divider's own counted period and aligned with its edge. The currents are averaged over two reference periods. In standby the enables, div_preset and the codes are the logic's own in STANDBY, and the reference keeps running into the detector.
- The logic is `pll_control` mapped by Yosys onto the kit's cells with the typical Liberty (`make synth`, into `build/synth/`). A gate-level run of that netlist in Icarus, around the logic bench's model at tt, takes it from enable through lock and into standby, and counts every cell's output toggles over 256 reference cycles in each state (clocks at 150 and 75 MHz, low-gear decisions, fine code moving). One ngspice deck measures every kit cell type that the netlist uses on its own transistor netlist (energy per output toggle, a flop's energy per clock cycle, leakage), and the bench adds them over the toggles, with each net's load from the Liberty's pin capacitances and wire-load model. Buffer trees keep every net to the Liberty's default fanout of 8, standing in for the flow's clock tree and fanout repair until its netlist replaces this one.

Figures from the power bench in the CI run of 5a46db2 at tt (schematic analog, logic from its synthesised netlist by cell energies), as the bench writes them:

| contributor | locked (mW) | standby (mW) |
|---|---|---|
| bias | 0.4650 | 0.0409 |
| core | 10.6775 | 0.0068 |
| banks | 1.1647 | 0.0182 |
| buffer | 5.2739 | 0.0068 |
| dividers | 5.3457 | 0.0036 |
| detector | 0.0689 | 0.0345 |
| amp_det | 0.0000 | 0.0000 |
| decap | 0.0000 | 0.0000 |
| logic | 4.5478 | 0.0098 |
| total | 27.5435 | 0.1205 |

Locked power is 27.5 mW against 36 mW and standby 0.121 mW against 0.3 mW, both met. The banks draw 0.3 mW more in lock than before, for the coarse bank's gate rail divider (design note "Coarse bank restore after a cell turns off"), and the core less at tail code 4 of the widened trim. In standby the logic's clocks are stopped, so the logic draws leakage only. The largest standby shares are the bias's keep-alive (0.041 mW, iref included, with the standby fold halved to 5 µA) and the reference still clocking the detector (0.035 mW). The converter's squaring inverter and output now run on a rail of their own that falls to a diode level in standby, so the dividers draw 0.004 mW there, against 0.062 mW in the CI run of 8900500. In lock the two clock rails add about 2.6 mW to the dividers, 1.4 mW of it since their drop resistor was halved so that they settle within 6 ns of the dividers' release. The amplitude detector's bias leg follows amp_en, so it carries nothing in lock (design note "Amplitude detector's bias leg switched by amp_en"). The detector held one decision through the two measured periods, so the proportional halves did not switch in the analog deck. The bench runs at tt alone, since both rows are set there, and took 7.1 CPU-minutes in that run: the cell deck 1.1 and the analog decks 5.9 (design note "Power bench over its CPU budget"). The logic's figure leaves out glitches, since the gate-level run has no delays.

## Thin-oxide stress

The stress bench (`python3 bench/pll_bench.py stress`, in `bench/stress.py`) runs the analog top on transistors at tail code 15, the largest the logic can load, and judges every thin-oxide device in it. These are the `sg13_lv_nmos` and `sg13_lv_pmos` devices of every analog block, the MOS varactors of the fine and proportional banks, and the devices inside the kit cells that the blocks use (found by flattening the blocks and the kit's cell netlist). Thick-oxide devices, resistors and capacitors are not judged. The logic's own cells are not on transistors in this bench. Its outputs are sources from 0 to vdd with 30 ps edges, and the logic inputs on div32, div64 and up are kit inverters that are not judged. For each device the bench takes the largest voltage between any two of its gate, drain, source and bulk over the whole run, saved from every node it judges into a binary raw file. It prints the worst device in each block, `thin_oxide_max_v`, `devices_above_limit` (above 1.26 V) and the worst device's name and terminals. The deck has no random source.

| time (ns) | event |
|---|---|
| 0 | standby: en, tail_en and amp_en low, dividers held in reset, coarse 32, fine 128 |
| 1 | wake: en, tail_en and amp_en rise, a 1 mA kick starts the tank |
| 14 | dividers released |
| 15 | reference starts at 150 MHz, the detector toggles the low-gear halves |
| 16 | amp_en falls |
| 20, 33 | fine code 128 to 127 and back, all eight lines switch |
| 24, 28, 36 | coarse code 32 to 35 to 36 and back to 32 |
| 30 | the acquisition halves follow the detector |
| 40 | standby entry: en and tail_en fall, dividers reset; the run ends at 46 |

The mends tried on the dividers, measured with the stress bench by hand (schematic):

| corner | before: largest, device | above 1.26 V | with the mends: largest, device | above 1.26 V |
|---|---|---|---|---|
| tt | 1.644 V, cml_buf input device, gate below ground at wake | 245 | 1.426 V, detector latch gate, stack node | 196 |
| slow | 1.403 V, TSPC stage 4 preset device | 27 | 1.343 V, detector latch gate, stack node | 21 |
| fast | 1.748 V, cml_buf input device, gate below ground at wake | 472 | 1.509 V, detector latch gate, stack node | 454 |

With the mends, the first three TSPC stages run from `clock_rail`, about 0.15 V below vdd at slow and 0.25 V at fast, with their floating nodes held, and the converter's squaring inverter and output run on a rail of their own. These mends were taken out once because the chain on the rail miscounted in the loop bench's transistor run at slow. The cause was the converter's squaring inverter, which with a standby footer in series was too weak on its rail at slow, so stage 1 divided by three (design note "cml_to_cmos: output on its own rail too weak for stage 1 at slow"). The squaring inverter is now twice as wide and has no footer, and the mends are back. The cml_buf's input bias in standby is kept as well, so its gates no longer go below ground at wake. Above the limit are the detector's kit cells on vdd, TSPC stages 4 and 5 on vdd, the coupled input gates of cml_buf and cml_div2 (up to 1.37 V in the settled cycle at tail code 15), and the kit cells of the blocks that run from vdd (banks, core, bias and amplitude detector). Stages 1 to 3 reach 1.264 V at fast only on their reset inverter, whose input comes from the logic at vdd. The design notes on each block give the causes.

In the CI run of 8900500, before the mends came back, the stress bench read 1.476 V at tt (245 devices above 1.26 V of 714 judged), 1.439 V at slow (38) and 1.550 V at fast (477), with the TSPC stages' floating-node devices worst (`xdut.xt1.xm2` at fast, 1.26 V bulk to −0.29 V drain). The bench took 3.0, 2.7 and 3.1 CPU-minutes at tt, slow and fast. Run by hand on 35557c1, with the mends back, it reads:

| corner | largest (V) | device | above 1.26 V, of 748 | worst of TSPC stages 1 to 3 (V) | worst of stages 4 and 5 (V) | CPU-minutes |
|---|---|---|---|---|---|---|
| tt | 1.433 | `xdut.xpd.xlr.xp1`, detector latch, stack node | 196 | 1.256 | 1.358 | 2.5 |
| slow | 1.343 | `xdut.xpd.xlr.xp1` | 21 | 1.154 | 1.275 | 2.2 |
| fast | 1.509 | `xdut.xpd.xlr.xp1` | 450 | 1.264 | 1.431 | 2.7 |

With these mends the divider testbench divides by 32 and 64 in all ten of its cases at slow and at fast, and the loop bench at slow (run by hand on 35557c1, schematic) counts 32 cycles in every period with no bad cycle. Its count read 0.166 MHz from the tank deck, against 0.035 MHz before, since the shared rail is still settling when the count starts (design note "Transistor run drifted after the first TSPC stages moved onto the clock rail"). The rail now holds its level through the release (see above).

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, OpenVAF, Icarus Verilog, Verilator, Yosys with read_slang, Python 3 with the packages in `requirements.txt`, the IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off command `signoff`. `signoff run signoff/pll.toml` runs every bench at the typical, slow and fast corners and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

On a fresh machine, the main job (build, then the loop bench at the typical corner) and the tests are:

```
pip install -r requirements.txt && make
pip install -r requirements.txt && python3 -m pytest -q tests
```

`.ci/run` builds everything from source, then runs the tests beside `signoff run` on each configuration in `signoff/` and reports both.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, `pll_top.sp` wiring them, the coil model in `spice/models/` |
| `rtl/` | synthesisable SystemVerilog of the logic, `pll_control` and the co-simulation wrapper `pll_loop` |
| `model/` | the OpenVAF phase-domain oscillator with its divide-by-32 |
| `bench/` | the command benches (`pll_bench.py` with `oscillator.py` and `tuning.py` for bench `model`, `loop.py`, `detector.py`, `tank.py` and `decks.py`, and `logic.py`), block testbenches (`*_tb.sp`), measurement and co-simulation code |
| `tests/` | pytest, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review, design notes, plots |
