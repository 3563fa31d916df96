# Fine and prop bank bias settling

Every varactor gate in the fine and proportional banks is biased from one node per bank (vbias) through its own gate resistor (60 to 120 kΩ). A control edge couples charge through the varactors onto the gate nodes, and that charge leaves through vbias. The first divider (two 240 kΩ rhigh legs, 150 fF) took about 80 ns (fine) and 40 ns (prop) to recover (design review, second round, R13), far longer than the few nanoseconds that the loop decks allow for a code change.

Each bank now has its own gated divider of two 2.6 kΩ rppd legs (1.3 kΩ seen from vbias), switched to the rails by an sg13_lv PMOS and NMOS that `en` drives, with an sg13g2_inv_1 for the PMOS gate. A keeper of two 1.3 MΩ rhigh legs holds vbias at vdd/2 while `en` is low, so the divider finds vbias at its final value when it turns on. The 150 fF capacitor stays.

| port | direction | use |
|---|---|---|
| en | in | high in operation, low in standby (divider off, keeper on) |

New port orders are `fine_bank outp outn f0 f1 f2 f3 f4 f5 f6 f7 en vdd vss` and `prop_bank outp outn pla plb paa pab en vdd vss`.

## Settling

The settling run of the varactor testbench raises `en` at 5 ns, then steps the fine code 127, 128, 0, 255 and the proportional lines (la lb aa ab) 1010, 1111, 0000, 1111 at 35, 75 and 115 ns, with the stand-in core at 180 µA of reference (0.51 V single-ended amplitude at tt, 0.59 V at fast). Settling is the time for the one-period running mean of vbias to stay within 1 mV of its mean over the last 3 ns of the window. We used 1 mV rather than 0.01 LSB of frequency, and the tank's own ripple on vbias (about 0.9 mV peak to peak on the fine bank) is removed by the running mean.

| figure (schematic) | tt | slow | fast |
|---|---|---|---|
| fine, en rising | 4.6 ns | 4.9 ns | 4.0 ns |
| fine, 127 to 128 | 6.3 ns | 6.0 ns | 6.5 ns |
| fine, 128 to 0 | 10.6 ns | 11.4 ns | 9.8 ns |
| fine, 0 to 255 | 9.7 ns | 10.6 ns | 8.5 ns |
| fine, largest excursion | 70 mV | 60 mV | 89 mV |
| prop, en rising | 2.3 ns | 2.8 ns | 2.0 ns |
| prop, 1010 to 1111 | 4.1 ns | 4.3 ns | 3.6 ns |
| prop, 1111 to 0000 | 6.3 ns | 6.6 ns | 5.9 ns |
| prop, 0000 to 1111 | 5.0 ns | 5.3 ns | 4.4 ns |
| prop, largest excursion | 57 mV | 62 mV | 54 mV |
| vbias (both banks) | 0.600 V | 0.570 V | 0.632 V |
| divider current, each bank | 221 µA | 187 µA | 260 µA |
| standby current, each bank | 0.46 µA | 0.45 µA | 0.56 µA |

The worst corner is slow, 11.4 ns for the fine bank (128 to 0) and 6.6 ns for the prop bank (1111 to 0000). The two banks together draw about 0.53 mW at tt while enabled.

The remaining time is set mostly by the cells, not the divider. An eight-LSB gate node has about 120 kΩ against roughly 10 fF, a time constant near 1.2 ns, and its own kick of a few hundred millivolts needs about 7 ns to fall to 1 mV whatever the divider.

## First attempt at ten times less impedance

We first cut the legs to 26 kΩ rhigh (12 kΩ from vbias, 23 µA). In a first settling run on the same tank (fine 127, 128, 0, 255 at 25, 65 and 105 ns, tt, schematic) the fine vbias rose 0.1 V after 0 to 255 and was still about 8 mV high 35 to 40 ns later. The decay time constant was about 12 ns for the fine bank and 6.6 ns for the prop bank, so 1 mV would take about 60 ns. The node carries about 1 pF once the gate nodes behind their resistors are counted, and a 1 mV target lies about five time constants below a 100 mV kick, so a few nanoseconds needs about 1 kΩ.

A 3.9 kΩ divider (7.8 kΩ rppd legs, 75 µA) gave about 22 ns for 0 to 255 in the same run. We chose the 1.3 kΩ divider, since the power is small against the locked budget and the divider is off in standby.

## Tank loading

The static runs of the varactor testbench at tt show no change that the bench can resolve. At fine code 128 the amplitude went from 0.5084 V to 0.5083 V and the frequency from 4.80557 to 4.80554 GHz. The steps after the change (tt, schematic) are listed below.

| figure | value |
|---|---|
| fine LSB | 0.137 MHz |
| fine range | 37.6 MHz |
| low-gear unit (halves) | 0.254 MHz (0.115, 0.139) |
| acquisition unit (halves) | 8.38 MHz (4.18, 4.21) |

## Thin-oxide stress while codes switch

Over the settling run the largest gate-to-control voltage on the monitored cells (the first LSB, eight-LSB, low-gear and acquisition cells) was 1.00 V at tt and 0.99 V at fast, with 0.59 V of tank amplitude at fast. The largest gate voltage to the substrate was 1.14 V at tt and 1.26 V at fast, right at the 1.26 V limit. These runs use the stand-in core rather than the driven 0.62 V sine of the earlier toggle run, so they do not show whether the 1.65 V seen there is gone, and the gate-to-substrate peak at fast needs its own check at the largest amplitude.

## Settling run at the stress amplitude

The settling run first used the stress reference of 240 µA and stopped at tt with "Timestep too small" on the low-gear control line (xprop.ctrlb) at 35.08 ns, just after the 1010 to 1111 step. At 180 µA the run completes at every corner, so the settling run stays at the nominal amplitude. The cause was not found.
