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

The loop locks at the typical, slow and fast corners. The oscillator is fed from a PTAT-free mirror of iref, its 4-bit tail trim is driven from a buffered copy of the replica node, and the sequencer's tail search against the amplitude detector (`amp_det`) chooses the tail code in START. In every corner's loop bench the settling run (model oscillator and dividers with the transistor detector and the RTL) settles from a 20 ps offset, and one transistor run (every analog block on transistors with the RTL) starts at the loop's centre, found in the same deck from counts with the low-gear halves at each level in turn, and corrects a +10 ps and then a −10 ps offset with the right count, the right sign and an offset that moves towards the threshold in every cycle. The div64 stage is clocked through a kit buffer, so the div32 periods no longer alternate. Each bit of the fine and proportional banks is one varactor pair whose kit device carries the unit count in its own multiplier, which halves the tank decks' device count and is held to the separate copies at every code by a test.

The logic (`pll_control`) closes its loops around a model of the oscillator in the logic bench (`doc/logic.md`, `doc/logic-bench.md`). A reference-loss watchdog in the div64 domain drops the lock flag within about 100 ns of a stopped reference, and the loop returns from its held codes. WAKE reads the amplitude detector after 16 logic cycles and restores the tail code stored with the drift table's entry. STATUS carries the cause of an error. With the code-window registers at their reset values a reference between the specification's range and the bank's reach locks, so the error flag for such a reference needs the window trims, which are taken at test (`doc/logic.md`).

The model's own runs are built: `pll_control` in d_cosim around an OpenVAF oscillator, dividers and detector fitted at the corner by the model bench (`doc/model.md`). They run outside CI (`make model-runs CORNER=...`) because with the reset middle step the middle gear does not settle against the detector's measured hysteresis, so the cold lock stalls at tt and fast. The rows cold_lock, relock, low_gear_bandwidth and jitter stay pending with the runs' figures. The noise budget at slow (`python3 bench/pll_bench.py noise --corner slow`) gives every source on its own. The stress bench still finds thin-oxide devices above 1.26 V. The pinning and spur benches, the layout of the coarse bank and the flow for the logic are not built yet. `signoff/pending` lists every row and part that is open, each with its reason.

## Results

The benches `model`, `loop`, `stress` and `restart` are `bench/pll_bench.py`, which signoff runs at every corner, `power` and `detector` run at tt alone, `dividers` runs with slow transistors at 1.14 V at −40 and 0 °C, and `logic` is `bench/logic.py`, which runs at no corner. The figures below come from the `signoff run signoff/pll.toml` inside `.ci/run` on a clean clone of commit c75fb04, whose spec check ended OPEN with every failure on the pending list. Schematic means the blocks' SPICE netlists with kit devices and estimated wire loads. No block is drawn yet, so no figure comes from an extracted layout. The settling run has the behavioural oscillator and dividers (model) with the transistor detector and the RTL. The transistor run has every analog block on transistors with the RTL. The logic bench runs `pll_control` in Icarus against a phase-domain model whose tables come from the model bench's records at tt (`doc/logic-bench.md`).

| row | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| bank_low, lowest frequency of coarse and fine banks (GHz) | at most 4.68 | 4.423 | 4.242 | 4.576 | bench model (tuning part), schematic |
| bank_high, highest frequency (GHz) | at least 4.92 | 5.117 | 4.956 | 5.220 | bench model (tuning part), schematic |
| fine_span, smallest fine range in local coarse steps | at least 2 | 2.92 | 2.58 | 3.31 | bench model (tuning part), schematic |
| coarse step, smallest and largest (MHz) | | 7.7 to 15.0 | 7.9 to 15.6 | 7.2 to 13.6 | bench model (tuning part), schematic |
| restore after the worst coarse step (ns) | | 7.9 | 11.4 | 6.3 | bench model (tuning part), schematic |
| tail code chosen at coarse 32, fine 128 (corner's temperature, 40 °C inward) | | 4, 4 | 7, 7 | 4, 4 | bench model, tail search against the transistor amp_det, schematic |
| swing a side at that code (V) | 0.4 to 0.62 | 0.521, 0.515 | 0.483, 0.557 | 0.583, 0.575 | bench model, schematic |
| swing settled to 1% after the kick, the last code change and the detector's turn-off (ns) | under 20 | 5.8 | 12.1 | 3.3 | bench model, schematic |
| drift at the START codes for 40 °C (MHz) | | −24.6 | −13.9 | −17.7 | bench model, schematic |
| frequency step of one tail code at the START codes (MHz) | | −8.7 | −3.2 | −28.2 | bench model, schematic |
| low-gear and acquisition half at the START codes (MHz) | | 0.106, 3.90 | 0.133, 3.51 | 0.101, 4.06 | bench model, schematic |
| detector offset, hysteresis (ps), retiming delay (ns) | | −0.23, 0.86, 0.78 | −5.55, 1.02, 1.04 | −3.83, 0.39, 0.53 | bench model, detector testbench, schematic |
| lock_typical, lock: wander over 32 cycles after the crossing (ps) | at most 20 | 0.541 | 0.616 | 0.681 | bench loop, settling run, model and schematic detector |
| lock_typical_transistors, lock_transistors: bad cycles | 0 | 0 | 0 | 0 | bench loop, transistor run, schematic |
| model_agreement: worse step's rate, transistors against model (%) | at most 20 | 6.81 | 11.59 | 5.91 | bench loop, schematic and model |
| +10 and −10 ps steps' rates, transistors (model) (ps a cycle) | | 0.159, 0.171 (0.158, 0.160) | 0.157, 0.150 (0.141, 0.143) | 0.199, 0.196 (0.188, 0.189) | bench loop, schematic and model |
| start-in-lock check, half-difference of the two rates (ps a cycle) | | −0.0060 | 0.0037 | 0.0017 | bench loop, schematic |
| half-step from the A, B, A counts (MHz) | | 0.116 | 0.108 | 0.138 | bench loop, schematic |
| count against the tank deck at the same codes (MHz) | | 0.030 | 0.023 | 0.012 | bench loop, schematic |
| div32 period alternation (ps) | under 0.2 | 0.008 | 0.010 | 0.010 | bench loop, transistor run, schematic |
| detector_sign: wrong decisions 2 ps either side of the flip point | 0 | 0 | | | bench detector, schematic |
| oxide_stress: largest voltage across a thin-oxide device (V) | at most 1.26 | 1.426 | 1.338 | 1.509 | bench stress, schematic, pending |
| locked_power (mW) | at most 36 | 27.86 | | | bench power, schematic and synthesised logic |
| standby_power (mW) | at most 0.3 | 0.121 | | | bench power, schematic and synthesised logic |
| logic_bench: failed cases (listed misses apart) | 0 | 0 (42 listed) | | | bench logic, RTL and model |
| logic_reset: unknown outputs after reset | 0 | 0 | | | bench logic, RTL in Icarus |
| out_of_range: cases without the error flag or with lock | 0 | 0 | | | bench logic, RTL and model |
| out_of_range_cases | at least 4 | 7 | | | bench logic |

The rows cold_lock, relock, low_gear_bandwidth and jitter have no figure in CI, since the model's runs are outside it (see Model runs), and stay pending with the spur, pinning and flow rows.

The loop bench starts at the preset codes of `make loop-codes` (`bench/corners/loop_codes.json`, made at 1174d9d with the div64 stage's buffer): tail codes 4, 7 and 4 at tt, slow and fast, coarse 25, 10 and 38 with fine codes 133, 133 and 97, and the detector's flip point (−23.02, −43.00 and −15.01 ps). The transistor run counts the tank with the low-gear halves at A, B and A, places the reference at the centre (150.027, 150.159 and 150.001 MHz) and then corrects a +10 ps and a −10 ps step in the same deck. Each step's rate is compared with the model's on its own, and a cycle is bad when its count or decision is wrong or its offset moves away from the threshold (design note "Transistor run not started in lock"). The div64 stage is now clocked through an `sg13g2_buf_1` with a cap_cmim of 1.7 µm by 1.7 µm on div32 for the load it took, and the alternation of the div32 periods fell from 4.6 ps to 0.01 ps (design note "tspc_div2: div32 periods alternating with the div64 stage's state").

The model bench settles the swing after each event on its own (the kick, the last code change and the detector's turn-off), since the detector's bias leg turns off with amp_en after the last read and moves the swing by more than 1% for about 4 ns (design note "Swing settling read across the detector's turn-off"). It also reads the tail code's own step, the proportional halves and the transistor detector's offset, hysteresis and retiming delay, which the model's runs take.

In the logic bench (RTL in Icarus against the model's tables) by hand on c8a256c and in the CI run of c75fb04, with the dividers restarting as the restart bench fits them at tt, the worst cold lock took 64.78 µs and the worst wake to the lock flag 3.49 µs (relock_worst_us, set by a wake whose stby pin rises again two cycles into WAKE), with no failed case and 42 listed misses. Every counted wake now takes 2.67 to 3.49 µs, because acquisition pulls in the 3.7 to 5.7 cycles by which the first div32 edge follows the releasing reference edge, and the two saturation cases at the end codes go to ERROR while that pull-in carries the fine code past its end. learned_step is listed too, since its cold lock learns a step 1 LSB smaller with this restart and warming then carries the coarse code one step past the expected one. The first wakes at a new temperature on the assumed curve of the first schematic's shape take 3.69 to 4.71 µs and stay listed (`tests/cases/logic_misses.txt`, pending `relock_curve`). A stopped reference drops the lock flag within 107 to 133 ns for stops of 100 ns and 0.5 µs, and the loop relocks from its held codes in 2.60 to 2.67 µs; shorter stops are not seen by the watchdog and are listed in pending (`reference_stop_short`). A reference returning at 75 or 100 MHz never raises the flag, and a 10 MHz reference goes to ERROR with the cause "reference". The wakes with a tail move relock in 3.11 and 3.09 µs with the tail trims written. The logic grew from 18643 to 21281 kit cells with the watchdog and the tail storage, and its share of the locked power from 4.55 to 4.83 mW.

Each bench prints its own CPU minutes and peak memory, and `.ci/run` prints them by bench and corner. In the CI run of c75fb04 the model bench took 26.7, 28.9 and 27.6 CPU-minutes at tt, slow and fast, the loop bench 23.9, 23.1 and 22.4, the stress bench 3.3, 2.8 and 3.3, the restart bench 2.4, 2.2 and 1.9, the dividers bench 6.6 and 6.5 at slow, −40 and 0 °C, the power bench 5.8, the detector bench 1.5 and the logic bench 1.1 at tt, and the faults' reruns 1.2 and 0.7. The benches took 192.1 CPU-minutes and the whole run 1770 s, within the 200 CPU-minutes and the 30 minutes but with little room, and the CI run of 8be02bc, with the same circuits, read 216.8 CPU-minutes and 1934 s, every bench 10 to 15% higher, so the budget is not held (pending `ci_budget`), against 218.7 CPU-minutes and 1989 s in the CI run of 311938f and 140.7 CPU-minutes and 1348 s in that of aa94318, before the dividers and restart benches. Each bit's varactor pair as one kit device with the unit count in its own multiplier took about a quarter off every tank deck (design note "Fine and proportional banks: each bit's varactors as one kit device with its multiplier"), and the detector fault now reruns the short detector bench instead of the loop bench. Both planted faults were caught: with the detector's inputs swapped the detector bench failed detector_sign (10 wrong decisions of 10 in a run by hand, `tests/faults/detector_inputs_swapped.patch`), and the code window's fast bound inverted failed the logic bench (`tests/faults/window_fast_bound_inverted.patch`). The run was not repeated pinned to two cores. The model's runs, the noise budget at slow, and the pinning, spur and flow benches are not in this figure yet (pending `model_bench`, `noise_budget`, `pinning_bench`, `spur_bench`, `flow`), and the run was not repeated pinned to two cores.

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
| dividers | div32 period alternation, worst of ten cases | 0.028 ps at tt, 0.077 ps at slow, 0.037 ps at fast (4.13 ps at tt before the div64 stage's buffer) | `divider_tb.sp` |
| tank | coarse step of each kind with the fine code moved on the same edge (28 to 25 and back, fine by the table's step) | phase excursion at most 1.66 ps, frequency at most 18.9 MHz off for under a nanosecond, settled frequency within 0.30 MHz of the one before, at tt | `make coarse-step` (`bench/coarse_step.py`, schematic tank, 9.4 CPU-minutes) |

A rerun of the tank testbench at tt on 72961b9 read 0.386 and 0.530 V a side at coarse 25 with tail codes 2 and 4, and stopped at tail code 0, which no longer oscillates at tt with the widened trim; its code list predates the trim (`signoff/pending`, `tank_testbench`). The bank restore testbench shows the nodes of the cells that turn off dipping to −63.6 mV at tt, −53.7 mV at slow and −70.4 mV at fast at the logic's tail codes, below the −50 mV of the floating-node rows, which the pinning bench (not built yet) will judge at every corner. The dividers bench drives the divider chain from the oscillator of `pll_top` on transistors at both ends of the band and counts every stage's periods in tank cycles. The clock rail of the first three TSPC stages has two bleeds, one with its gate near threshold, so it stays above 1.03 V with slow transistors at 1.14 V in the cold, where a rail of 0.94 V once left stage 1 dividing by three, while its level at tt, slow and fast stays within 20 mV of the old rail's (design note "clock_rail: stage 1 divides by three with slow transistors at 1.14 V in the cold"). The dividers count exactly 32 and 64 tank cycles at both ends of the band with slow transistors at 1.14 V at −40 and 0 °C (rows `divider_div32_cold` and `divider_div64_cold`, rail 1.044 and 1.032 V, bench dividers by hand on c8a256c and in the CI run of c75fb04, schematic) and at all 18 crossings of tt, slow and fast with −40, 0 and 125 °C and 1.14 and 1.26 V (`make divider-crossings` on c8a256c, schematic). The restart bench releases the dividers of `pll_top` on transistors eight times, a quarter oscillator cycle apart over a d2 period. Every stage restarts from out low and the chain ripples from the first d2 edge that it takes, so the first div32 edge follows div_rst's fall by 3.83 to 5.41 oscillator cycles at tt, 5.34 to 6.65 at slow and 3.14 to 4.71 at fast (bench restart by hand on c8a256c and in the CI run of c75fb04, schematic). The model and the logic bench restart the dividers the same way, from the earliest restart fitted at the corner (3.56, 5.01 and 2.87 cycles) plus the release's place in the d2 period (0 to 2 cycles), and the fit is within 0.15, 0.33 and 0.15 cycles of every release (row `divider_restart`, design note "tspc_div2: the dividers restart a few cycles after the release, and the model restarts with them").

## Model runs

`make model-runs CORNER=...` runs the model bench and the restart bench and then the model's own runs at that corner: cold locks from enable at 147, 150 and 153 MHz from two restart phases, and one chained run at 150 MHz with the reference profile and the detector's input noise (and the oscillator's frequency noise at slow), which locks, records 105 µs of low gear for the jitter and the bandwidth, sleeps while the temperature moves 40 °C and wakes, twice. The registers are written through the SPI pins as a user would. The runs are not in CI, and the four model rows stay pending (`signoff/pending`). Figures of runs by hand (model, with the model bench's tables from the schematic at the corner):

| figure | tt | slow | fast | run |
|---|---|---|---|---|
| detector hysteresis, offset (ps) | 0.86, −0.23 | 1.02, −5.55 | 0.39 | model bench, transistor detector testbench |
| chained cold lock at 150 MHz (µs) | 59.19 | 59.79 | 95.09 | model runs at 96a8228, 62d79c3 and 62d79c3, before the reference watchdog |
| relock waking 40 °C away and back (µs) | 1.76, no lock within 10 µs | 1.372, 1.399 | not reached | same runs, with the dividers then stood at a preset state the circuit never had |
| jitter 10 kHz to 40 MHz (ps rms) | 0.331, no oscillator noise | 0.423, tank white FM | not reached | same runs |
| low-gear bandwidth (MHz), peaking | 15.17, 1.9 dB | 17.71, 5.4 dB | not reached | same runs |
| chained cold lock with the watchdog | no lock within 100 µs | not finished | no lock within 100 µs | `make model-runs` at d049257, with a low-gear half since taken back |

Without noise every cold lock at tt stalls in MIDDLE, and with the middle step register written to 16 the same deck locks at 58.83 µs (design note "model: the middle gear does not settle with the detector's measured hysteresis"). With the watchdog the stall runs through RETURN, since MIDDLE leaves on a long imbalance. At fast the 147 MHz cold locks went to ERROR, most likely on the code window written with the reset margin of 16 LSB. The bandwidth estimate moves from 14.4 to 20.1 MHz at tt with the transfer's segment length, so it is not yet a figure to design against. A low-gear unit about 30% smaller was built for the bandwidth at fast and taken back, because the first cycle after a decision reversal at slow then moved away from the threshold in the loop bench (design note "Proportional bank: a smaller low-gear unit").

## Noise budget

`python3 bench/pll_bench.py noise --corner slow` (schematic, 6.04 CPU-minutes, commit f191faf) reads the oscillator's impulse sensitivity from six settled charge kicks, takes `.noise` at bias points of the running cycle, adds flicker through the sensitivity's DC term, the control lines through gains measured at the corner and the detector's own `.noise`, and shapes each source with a loop derived from the measured steps (design note "Noise budget at slow"). These are estimates from device noise and simulated sensitivities.

| source | L(1 MHz) free-running (dBc/Hz) | in the loop (dBc/Hz) | jitter (ps) |
|---|---|---|---|
| tank devices, white | −115.7 | −129.9 | 0.043 |
| tank devices, flicker | −129.5 | −143.7 | 0.006 |
| tail-gate line | −102.3 | −116.6 | 0.169 |
| vpin | −124.2 | −138.5 | 0.014 |
| fine bank vbias | −147.8 | −162.0 | 0.001 |
| reference | | −119.9 | 0.161 |
| detector | | −130.1 | 0.043 |
| sigma-delta | | −144.3 | 0.079 |
| sum of the above | | | 0.254 |
| behavioural loop with the limit cycle (0.320 ps) | | | 0.374 |

![phase noise by source at slow](doc/phase_noise.png)

## Power

The power bench (`bench/pll_bench.py power`, bench `power`) gives the rows locked_power and standby_power at tt. It runs the analog top and the logic in separate decks whose powers add, because the logic's netlist on transistors is far too slow in one deck (design note "Logic power: the whole netlist on transistors was not kept").

- The analog decks run every block's schematic on transistors from a copy of `spice/pll_top.sp` in which each contributor has a supply of its own and each bias leg runs through a meter. The bias's share includes iref (20 µA from vdd). In lock the tail code is the loop bench's preset (`make loop-codes`), which the model bench's tail search against the transistor amplitude detector at the START codes checks at tt, the coarse and fine codes come from the logic's lock, and the reference is started at the divider's own counted period and aligned with its edge. The currents are averaged over two reference periods. In standby the enables, div_preset and the codes are the logic's own in STANDBY, and the reference keeps running into the detector.
- The logic is `pll_control` mapped by Yosys onto the kit's cells with the typical Liberty (`make synth`, into `build/synth/`). A gate-level run of that netlist in Icarus, around the logic bench's model at tt, takes it from enable through lock and into standby, and counts every cell's output toggles over 256 reference cycles in each state (clocks at 150 and 75 MHz, low-gear decisions, fine code moving). One ngspice deck measures every kit cell type that the netlist uses on its own transistor netlist (energy per output toggle, a flop's energy per clock cycle, leakage), and the bench adds them over the toggles, with each net's load from the Liberty's pin capacitances and wire-load model. Buffer trees keep every net to the Liberty's default fanout of 8, standing in for the flow's clock tree and fanout repair until its netlist replaces this one.

Figures from the power bench in the CI run of c75fb04 at tt (schematic analog, logic from its synthesised netlist by cell energies), as the bench writes them:

| contributor | locked (mW) | standby (mW) |
|---|---|---|
| bias | 0.4650 | 0.0409 |
| core | 10.6768 | 0.0068 |
| banks | 1.1723 | 0.0182 |
| buffer | 5.2736 | 0.0068 |
| dividers | 5.3263 | 0.0037 |
| detector | 0.0690 | 0.0345 |
| amp_det | 0.0000 | 0.0000 |
| decap | 0.0000 | 0.0000 |
| logic | 4.8730 | 0.0101 |
| total | 27.8559 | 0.1209 |

Locked power is 27.9 mW against 36 mW and standby 0.121 mW against 0.3 mW, both met. The clock rail's second bleed left the dividers' share within 0.02 mW of the 5.35 mW of the CI run of 5a46db2. The banks draw 0.3 mW more in lock than before, for the coarse bank's gate rail divider (design note "Coarse bank restore after a cell turns off"), and the core less at tail code 4 of the widened trim. In standby the logic's clocks are stopped, so the logic draws leakage only. The largest standby shares are the bias's keep-alive (0.041 mW, iref included, with the standby fold halved to 5 µA) and the reference still clocking the detector (0.035 mW). The converter's squaring inverter and output now run on a rail of their own that falls to a diode level in standby, so the dividers draw 0.004 mW there, against 0.062 mW in the CI run of 8900500. In lock the two clock rails add about 2.6 mW to the dividers, 1.4 mW of it since their drop resistor was halved so that they settle within 6 ns of the dividers' release. The amplitude detector's bias leg follows amp_en, so it carries nothing in lock (design note "Amplitude detector's bias leg switched by amp_en"). The detector held one decision through the two measured periods, so the proportional halves did not switch in the analog deck. The bench runs at tt alone, since both rows are set there, and took 7.1 CPU-minutes in that run: the cell deck 1.1 and the analog decks 5.9 (design note "Power bench over its CPU budget"). The logic's figure leaves out glitches, since the gate-level run has no delays.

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
