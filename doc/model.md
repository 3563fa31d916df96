# Behavioural model of the loop

The model runs the logic itself, `pll_control`, in d_cosim around one OpenVAF block, `model/vco_div32.va`, that stands for the oscillator, the dividers, the phase detector and the amplitude detector. Every figure in the block comes from the model bench's own reads at the corner, so the runs are the corner's loop and not a generic one.

## Oscillator and dividers

The block integrates the divided phase on an internal node. Between the logic's code edges the frequency is constant, so the trapezoidal rule integrates it exactly and the deck steps at the reference rather than at the oscillator (four points a reference cycle, with breakpoints at every reference and code edge). With `tables = 1` the frequency is

f = fc[c] + (fr[c] / fr_fit) · (fine part + halves) + k_tail · (tail − tail_fit) + tc · (T − t_fit) + fnoise

| term | source at the corner |
|---|---|
| fc, fr (all 64 coarse codes) | the tuning record (fine 0 and fine 255), less the parked halves |
| fine part | fr_fit · code / 255, scaled by the code's own fine range |
| halves (pla, plb, paa, pab) | one low half and one acquisition half moved off their parked levels at the START codes, read in the away deck |
| k_tail | the START codes at the chosen tail code and one code either side, read in the away deck |
| tc | the bench's drift between the corner's temperature and 40 °C inward |
| T | the temp node, so a run can change the temperature while the loop sleeps |

The coarse code arrives as six binary lines that the wrapper forms from the bank lines, and the table is read on a straight line between codes, so a code edge ramps the frequency over the 30 ps of the bridge. div64 is the divided phase at half rate, delayed by one TSPC stage (114 ps, the detector bench's clock-to-output figure). While div_preset is high the phase stops, with div32 and div64 low, and relaxes with a 2 ns time constant, which trap follows without ringing at the deck's steps, to where the dividers restart. The first div32 edge after the release then comes `restart` plus the restart phase (node rph) oscillator cycles after it, as the transistor chain ripples from the first d2 edge that it takes. The restart phase is the release's place in the free-running d2 period, 0 to 2 cycles, which the logic cannot choose. `restart` is fitted at the corner by the restart bench, which releases `pll_top` on transistors eight times a quarter cycle apart over a d2 period and fits the earliest restart and the setup before a d2 edge (row `divider_restart` holds the fit's error at each release within half a cycle).

## Detectors

The phase detector is a level, not an edge. The block outputs `late` high while the divided phase trails the reference phase by more than the flip point, where the reference phase is the ideal edge train plus the time error on refph. A kit-free XSPICE flop samples `late` on the reference edge and holds the decision with the measured retiming delay, which then drives the gear gates (the detector's own NAND and NOR) and the logic's `up` input. Because `late` changes only as the phase error crosses the flip point, the flop sees no time-step error. The previous decision moves the flip point by half the hysteresis towards repeating itself.

The amplitude detector holds a level that relaxes to the swing of the present tail code (the chosen code's swing times the measured ratio a code, and its change with temperature) while amp_en is high, and to 1 V while it is low. amp_low and amp_high compare that level with 0.45 and 0.58 V. The time constant is 39 ns, a fifth of the 197 ns that the trough hold needs at slow and at the wcs resistor corner (amplitude detector notes). That settling is not measured by this bench.

## Runs

Each run is one ngspice deck with `set xtrtol=7`. The pins enable, stby and the SPI port come from a d_source table, and the registers are written as a user would after enable, MSB first at 20 MHz:

| register | value written |
|---|---|
| 0x09 temperature | the corner's, and the wake temperature while asleep |
| 0x07 nominal coarse step | the table's mean step in fine LSB |
| 0x0A, 0x0B T1, T2 | the corner's temperature and 40 °C inward, lower first |
| 0x0C to 0x0F | the codes that reach 147 and 153 MHz at T1 and T2 from the table |
| 0x10 window margin | 16 fine LSB |
| 0x03 CONTROL | window_enable with the 512-cycle count window |

The bench makes six runs a corner, two at a time:

- Cold locks from enable at 147, 150 and 153 MHz with restart phases of 0 and 1 oscillator cycle. Each stops at the lock flag, and `cold_lock_us` is the worst time from enable.
- One chained run at 150 MHz: the cold lock, the noisy record from 80 µs to 185 µs, then a sleep of 4 µs with the temperature moved 40 °C and written to 0x09, a wake, and the same back. The first wake finds the drift table still the straight line of the trims, and the second finds it learned at the other temperature. Both wakes use a restart phase of 1.75 cycles, the latest of eight over the d2 period. `relock_us` is the worst time from stby low to the lock flag.

The noisy record carries the reference profile as a seeded time-error sequence (`noise.reference_phase_sequence`) and the detector's input noise on refph, and at slow the oscillator's white FM noise from the noise budget as seeded trrandom, sampled twice a reference cycle. `jitter_ps` is integrated from 10 kHz to 40 MHz over the output's time error sampled at every ideal reference edge. `bandwidth_mhz` is the highest frequency at which the transfer from the detector's view of the reference to the output, averaged over Hann segments of 512 samples, is above −3 dB.

A run that does not reach the lock flag, or any measure that cannot run, fails the bench.

## Results

The bench's measurements ran in full at every corner (model bench at f4b8a04 for tt, 8f2ec9f for slow and 62d79c3 for fast, schematic blocks). At tt and slow the bench stopped before its model runs, at tt on a sign check of the tail step and at slow on a failed latch-timing measure in the detector testbench, both since mended, and the model runs there were run by hand on those benches' own decks and records (code of 96a8228 at tt and 62d79c3 at slow). At fast the bench ran its model runs and failed because the chained run locked after its record began.

| figure | tt | slow | fast |
|---|---|---|---|
| detector hysteresis, offset | 0.86 ps, −0.23 ps | 1.02 ps, −5.55 ps | 0.39 ps, −3.83 ps |
| retiming delay to up | 0.775 ns | 1.044 ns | 0.530 ns |
| low-gear half, acquisition half | 0.100 MHz, 3.89 MHz | 0.129 MHz, 3.50 MHz | 0.095 MHz, 4.05 MHz |
| tail step, swing ratio a code | −8.70 MHz, 1.124 | −3.18 MHz, 1.034 | −28.2 MHz, 1.125 |
| drift over 40 °C | −24.64 MHz | −13.94 MHz | −17.73 MHz |
| cold lock, chained run (150 MHz, with noise) | 59.19 µs | 59.79 µs | 95.09 µs |
| noiseless cold locks at 147 MHz | stall in MIDDLE | not finished | ERROR at 52.6 and 52.8 µs |
| noiseless cold locks at 150 and 153 MHz | stall in MIDDLE | not finished | 57.26 to 59.28 µs |
| relock waking 40 °C away | 1.76 µs | 1.372 µs | not measured |
| relock waking back | no lock within 10 µs | 1.399 µs | not measured |
| jitter, 10 kHz to 40 MHz | 0.331 ps | 0.423 ps | not measured |
| bandwidth (peaking) | 15.17 MHz (1.9 dB) | 17.71 MHz (5.4 dB) | not measured |

These runs stood the dividers at a preset state from register 0x11 with a 0.5 ns restart estimate, so their first div32 edge after a release came near a whole divided cycle after it. The present model restarts as the restart bench measures, a few oscillator cycles after the release, and its runs have not been made, so the relock figures above are not those of the present model. The jitter at tt carries no oscillator noise, because the noise budget runs only at slow. At slow the run carries the budget's white FM noise but no flicker and no control-line noise, so both jitter figures are estimates from device noise and simulated sensitivities that leave those sources out. The tail code did not move on any wake. At fast the noiseless cold locks at 147 MHz end in ERROR in ACQUIRE, about 1.5 µs after SEARCH, which we have not traced.

Known gaps of the model:

- div64's delay is one TSPC stage from the detector bench, not measured on the divider chain at the corner.
- The amplitude detector's swing is the chosen code's swing extended by the ratio measured one code either side. At slow the transistor search climbed from code 4 to 7, but the model's extension reads code 5 inside the window, so the model's START stops at 5 and runs 6.4 MHz from the table's tail code.
- The settling time of the amplitude detector comes from its design notes.
- The relocks take the latest restart phase, since it leaves acquisition the most to pull in, but no run has shown it to be the worst. The restart-phase sweep over the d2 period (`make restart-sweep`) was not run.
