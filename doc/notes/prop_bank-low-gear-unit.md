# Proportional bank: a smaller low-gear unit

Each low-gear half is the fine LSB cell with a longer rhigh bias resistor, whose own capacitance pads the gate node and so trims the step. In the CI run of 05e1190 the model bench fitted the half at 0.102, 0.111 and 0.140 MHz at slow, tt and fast. The detector's gain is set mostly by the reference floor, which is the same at every corner, so the low-gear bandwidth follows the step. Fast would read near 19 MHz with 1 ps of hysteresis, against the specification's 15 MHz. To bring fast to about 13.5 MHz the step must fall to 0.71 of its old value or less.

We lengthened the resistor of both halves from 27 µm to 48 µm (about 80 to 140 kΩ). Both halves stay the same cell, so a gear shift still parks one on and one off at the same average capacitance. A register choosing three or four quarters was not needed.

## Sizing

One half alone at 4.8 GHz (tank nodes at vdd, driven in antiphase, vbias from an ideal 0.6 V source, control at 0 V and 1.2 V, tt, schematic) gave the small-signal step against the resistor length:

| length | 27 µm | 35 µm | 40 µm | 45 µm | 50 µm | 55 µm | 60 µm |
|---|---|---|---|---|---|---|---|
| step | 62.9 aF | 53.6 aF | 48.7 aF | 44.4 aF | 40.6 aF | 37.3 aF | 34.3 aF |

This was only a guide, because the large-signal step differs from the small-signal one. 48 µm was then checked in the varactor testbench.

## Measured

The figures below come from the varactor testbench reduced to its three low-gear runs (fine code 128, acquisition halves parked, lines la lb at 10, 00 and 11), run by hand with `tools/run_deck` on 05e1190 with the resistor length changed in a copy of the bank, schematic. The half step is half the frequency change from both halves off to both on, which is the swing the detector drives in low gear. The capacitance step is the testbench's projection of the bank current on the slope of the tank voltage, one half switched. The coupling ratio is the gate swing over the tank swing on the same side, in the off state (control at vdd).

| figure | slow, 27 µm | slow, 48 µm | tt, 27 µm | tt, 48 µm | fast, 27 µm | fast, 48 µm |
|---|---|---|---|---|---|---|
| half step | 0.0956 MHz | 0.0744 MHz | 0.1155 MHz | 0.0808 MHz | 0.1476 MHz | 0.0984 MHz |
| ratio of half steps | | 0.78 | | 0.70 | | 0.67 |
| capacitance step | 53.6 aF | 36.6 aF | 57.7 aF | 39.7 aF | 63.4 aF | 42.8 aF |
| ratio of capacitance steps | | 0.68 | | 0.69 | | 0.68 |
| coupling ratio, off | 0.547 | 0.444 | 0.526 | 0.423 | 0.502 | 0.399 |
| parked bank capacitance | 10.831 fF | 11.049 fF | 10.510 fF | 10.706 fF | 10.130 fF | 10.299 fF |

At fast, where the bandwidth limit is closest, the half step falls to 0.67 of its old value. The model bench's 0.140 MHz would then become about 0.094 MHz, and the 19 MHz estimate about 12.7 MHz. These two figures are scaled, not measured. The model bench fits the half itself at every corner.

The coupling ratio falls with the padding, so the thin-oxide swing on the low-gear gates drops as well.

## Caveats

- **Frequency reads at slow.** The two single steps of a half (00 to 10, and 10 to 11) should be equal, and their capacitance steps agree within 0.1 aF at every corner. Their frequency steps differ by up to 0.02 MHz (0.064 against 0.085 MHz at slow with 48 µm, 0.106 against 0.085 MHz with 27 µm), so the frequency reads scatter by about that much. At slow this is a fifth of the step, and the 0.78 there is not a real difference from the capacitance ratio of 0.68.
- **Slow corner of the testbench.** At slow the stand-in core did not start at the testbench's 180 µA of reference (3 mV of swing after 42 ns) or at 240 µA (24 mV). The slow runs above used 400 µA, which gave 0.27 V, and ran to 46 ns, because 151 crossings at 4.61 GHz do not fit between 10 and 42 ns. The testbench as committed therefore does not run at slow.
- **Parked frequency.** The padding adds about 0.2 fF to the parked bank, which moved the stand-in tank 0.39 MHz lower at tt and 0.42 MHz at fast, about three fine LSB. The preset codes of the loop-codes table were found with the old halves, and they were not renewed here (`make loop-codes`).

## Bias settling

The settling run of the varactor testbench (en at 5 ns, then the lines la lb aa ab at 1010, 1111, 0000, 1111, with 180 µA of reference) was run alone on the old and the new halves at each corner (`tools/run_deck`, the same copy of the tree, schematic). Settling is the time for the one-period running mean of the prop bank's vbias to stay within 1 mV of its final value. At slow the stand-in core does not oscillate at this reference, so the slow figures are taken without swing.

| figure | slow, 27 µm | slow, 48 µm | tt, 27 µm | tt, 48 µm | fast, 27 µm | fast, 48 µm |
|---|---|---|---|---|---|---|
| en rising | 2.79 ns | 2.86 ns | 2.33 ns | 2.39 ns | 1.96 ns | 2.02 ns |
| 1010 to 1111 | 4.82 ns | 4.90 ns | 4.42 ns | 4.50 ns | 3.87 ns | 3.93 ns |
| 1111 to 0000 | 7.56 ns | 7.61 ns | 6.96 ns | 7.02 ns | 6.36 ns | 6.41 ns |
| 0000 to 1111 | 5.76 ns | 5.85 ns | 5.29 ns | 5.37 ns | 4.59 ns | 4.66 ns |
| largest excursion | 62.3 mV | 62.0 mV | 57.4 mV | 57.1 mV | 53.8 mV | 53.5 mV |

The longer resistors add less than 0.1 ns, since the settling is set by the acquisition cells, and vbias is back within 1 mV 7.6 ns after the worst change at slow. With either resistor, 1111 to 0000 now takes 0.5 to 1 ns longer than the 5.9 to 6.6 ns recorded in the note on the banks' bias settling, which came from an earlier state of the banks.

The whole varactor testbench at tt on 3d0a199 (`tools/run_deck bench/varactor_tb.sp tt`, schematic, 17 CPU-minutes) ran with no failed measure and no unsettled window. It read the same low-gear and settling figures as the runs above (prop_low_mhz 0.1616, prop 1111 to 0000 in 7.02 ns), with the fine LSB at 0.1375 MHz, the fine range at 37.6 MHz and the acquisition half at 4.19 MHz.

## Taken back

The loop bench on the merged design with the 48 um resistor (run by hand at d049257, schematic, every corner) met its rows at tt and fast but judged one bad cycle at slow. In the first cycle of the −10 ps step the divider-to-reference offset moved 1.8 fs away from the threshold (−9.7302 to −9.7320 ps), and every later cycle corrected by 0.107 to 0.117 ps. The first cycle after a decision reversal carries the halves' old state for the retiming delay (about 1 ns at slow) and the kick of both halves on the bank's vbias, which settles over about 7.6 ns at slow. With the smaller half these take the whole first correction. The same bench with the 27 um resistor judged no bad cycle at any corner (0.1586 and 0.1468 ps a cycle at slow, loop bench at 53168d5).

So the low-gear unit is back at 27 um, and the loop-codes table is the one made for it (at 1174d9d). A smaller unit needs the first cycle after a reversal to keep its correction, for example a vbias that the halves' kick does not move, before the bandwidth can be bought this way. The bandwidth at fast has not been measured by the model yet.
