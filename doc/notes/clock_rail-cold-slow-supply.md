# clock_rail: stage 1 divides by three with slow transistors at 1.14 V in the cold

With slow transistors at 1.14 V the divider chain miscounted in the cold. The dividers bench (`python3 bench/pll_bench.py dividers --corner slow --temp -40 --vdd 1.14`, schematic, on c1f35d0's circuits) drives the chain from the oscillator of `pll_top` at both ends of the band and counts each stage's periods in tank cycles. At −40 °C stage 1 gave d4 every 6 tank cycles at the high end and every 4 to 8 at the low end, and the div32 periods read 43 to 54 and div64 96 to 98 tank cycles (counted between tank edges, as the bench first did). At 0 °C the chain counted 32 at the low end and 48 at the high end (div64 95). The clock rail sat at 0.944 V at −40 °C and 0.958 V at 0 °C. At the slow corner itself (125 °C) it sits near 1.0 V and the chain counts right.

## Cause

Stage 1 runs from `clock_rail`, whose bleed was a saturated NMOS with its gate at vdd. Its current grows with mobility in the cold, so the rail was lowest there, about 0.2 V below a 1.14 V supply. The waveforms of the stage (short top deck, ss, 1.14 V, −40 °C, high band end) show x rising only to about 0.56 V during the 0.1 ns or so that the clock stays below the PMOS threshold, so y does not evaluate in the next high phase and each toggle of d4 takes three clock cycles.

## Tried on stage 1 alone

Each was the short top deck above for 12 ns, with stage 1's copy of `tspc_div2` changed (schematic).

| change | d4 (tank cycles) | kept |
|---|---|---|
| none | 6 | |
| XM1 and XM2 twice as wide | 6 to 7 (qb now falls late) | no |
| the same with two fingers each | 5 to 7 | no |
| XCX and XCS1 taken off (to see their share only) | 6 | no |
| converter output `sg13g2_inv_4` in place of `inv_2` | 6 | no |

Stage 1 at that rail is too slow as a whole, not on one node. With the bleed made narrower the same deck counted d4 every 4 cycles at rails of 0.990, 1.027, 1.062 and 1.085 V, so the rail itself had to move, with margin above 1 V.

## Mend, built and taken back

The rail must stay near 1.05 V with slow transistors at 1.14 V, while at the fast corner (ff, 1.26 V, −40 °C) it must not rise much above its 1.02 V, since there the kit cells' own edges overshoot. An operating-point deck of the rail with a 0.08 mA stand-in for the stages, fitted to the top deck's levels, swept the bleed's gate voltage and width over tt, ss and ff, −40 to 125 °C and 1.14 to 1.26 V. With the gate at vdd the rail follows the supply and the temperature and hardly the process, since rppd's resistor corner cancels the NMOS corner in the drop. A gate a little above threshold makes the current steep in the supply and the process and turns its temperature slope over. A gate lower still turns the slope too far, and the rail falls when hot (0.85 V with ff transistors at 1.14 V and 125 °C in one such sweep).

In the mend (82a1fae) the bleed's gate comes from five equal rppd units below a small PMOS, at about 0.36 of vdd, and the bleed is 85 µm by 1 µm. The PMOS's own drop, larger with slow transistors and when hot, keeps the rail up with slow transistors at 125 °C. A divider first taken from the enable inverter's output pulled that inverter 0.1 to 0.2 V below vdd, so the divider has its own switch. With 20 kohm in the units the bleed's gate lagged the header at wake and the rail overshot by 80 mV at fast, so the units were made 2 kohm each.

| rail (V), operating-point deck | 1.14 V | 1.20 V | 1.26 V |
|---|---|---|---|
| ss, −40 °C, before and after | 0.941, 1.061 | 0.984, 1.100 | 1.027, 1.136 |
| ss, 125 °C | 0.999, 1.019 | 1.048, 1.063 | 1.097, 1.106 |
| tt, 25 °C | 0.964, 1.013 | 1.009, 1.051 | 1.054, 1.087 |
| ff, −40 °C | 0.933, 0.986 | 0.976, 1.017 | 1.018, 1.044 |
| ff, 125 °C | 1.000, 0.973 | 1.049, 1.014 | 1.098, 1.055 |

The bleed drew 0.95 mA at tt against 0.49 mA, 0.64 mA at slow and 1.63 mA at fast (divider testbench on 82a1fae), about 0.55 mW more at tt for each of the two rail instances. After wake the rail was within 5 mV of its level 16 ns after en at tt and 19 ns at fast with an overshoot of 40 mV there, against 20 ns at tt on the present rail (wake case of the divider testbench, saved by hand).

## Results of the mend

The dividers bench at every crossing of tt, slow and fast transistors with −40, 0 and 125 °C and 1.14 and 1.26 V (`make divider-crossings`, schematic) counted exactly 32 and 64 tank cycles in every judged period at both ends of the band (table below). The rows `divider_div32_cold` and `divider_div64_cold` hold ss at 1.14 V at −40 and 0 °C in CI. On the present rail they read div32 up to 54 and div64 up to 97 (`signoff sim signoff/pll.toml dividers --corner slow --at temp=-40,0`, read again with the bench's interpolated count), and with the mend 32 and 64. The divider testbench on 82a1fae divided by 32.00 and 64.00 in all ten of its cases at tt, slow and fast.

`make divider-crossings` on 82a1fae (schematic; clock rail at the low and the high band end):

| corner | temp (C) | vdd (V) | clock rail (V) | div32 (cycles) | div64 (cycles) | verdict | CPU-minutes |
|---|---|---|---|---|---|---|---|
| tt | -40 | 1.14 | 1.0228, 1.0208 | 32, 32 | 64, 64 | exact | 6.15 |
| tt | -40 | 1.26 | 1.0871, 1.0848 | 32, 32 | 64, 64 | exact | 6.28 |
| tt | 0 | 1.14 | 1.0147, 1.0126 | 32, 32 | 64, 64 | exact | 6 |
| tt | 0 | 1.26 | 1.0841, 1.0818 | 32, 32 | 64, 64 | exact | 5.36 |
| tt | 125 | 1.14 | 0.9918, 0.9897 | 32, 32 | 64, 64 | exact | 5.27 |
| tt | 125 | 1.26 | 1.0743, 1.072 | 32, 32 | 64, 64 | exact | 5.03 |
| slow | -40 | 1.14 | 1.0574, 1.0553 | 32, 32 | 64, 64 | exact | 5.62 |
| slow | -40 | 1.26 | 1.1315, 1.1291 | 32, 32 | 64, 64 | exact | 5.51 |
| slow | 0 | 1.14 | 1.0471, 1.045 | 32, 32 | 64, 64 | exact | 5.53 |
| slow | 0 | 1.26 | 1.1238, 1.1214 | 32, 32 | 64, 64 | exact | 5.66 |
| slow | 125 | 1.14 | 1.0162, 1.0142 | 32, 32 | 64, 64 | exact | 5.06 |
| slow | 125 | 1.26 | 1.1014, 1.0989 | 32, 32 | 64, 64 | exact | 5.27 |
| fast | -40 | 1.14 | 0.9832, 0.9815 | 32, 32 | 64, 64 | exact | 6.37 |
| fast | -40 | 1.26 | 1.0397, 1.0379 | 32, 32 | 64, 64 | exact | 6.59 |
| fast | 0 | 1.14 | 0.9797, 0.978 | 32, 32 | 64, 64 | exact | 6.54 |
| fast | 0 | 1.26 | 1.0437, 1.0418 | 32, 32 | 64, 64 | exact | 7.1 |
| fast | 125 | 1.14 | 0.9693, 0.9676 | 32, 32 | 64, 64 | exact | 7.1 |
| fast | 125 | 1.26 | 1.0503, 1.0483 | 32, 32 | 64, 64 | exact | 7.05 |

## Oxide stress

The stress bench by hand (schematic), on the present rail (c1f35d0) and with the mend (82a1fae):

| corner | largest (V) | above 1.26 V, of 695 | stages 1 to 3, worst |
|---|---|---|---|
| tt, present | 1.426 | 198 | 1.218 V, `xt1.xm6` |
| tt, mend | 1.426 | 200 | 1.262 V, `xt1.xm6` (y at 1.048 V, s2 below ground) |
| slow, present | 1.343 | 21 | 1.144 V, reset inverter |
| slow, mend | 1.338 | 19 | 1.154 V, `xt1.xm6` |
| fast, present | 1.509 | 420 | 1.264 V, reset inverter |
| fast, mend | 1.509 | 420 | 1.265 V, reset inverter |

The stress deck at slow with the mend went through a second singular matrix inside the operating point's gmin stepping, which the bench's log filter rejects, so its figures above were read with that filter widened by hand. The filter was not kept widened. The largest figure at each corner stays the detector's latch. With the mend stage 1's evaluate device at tt read 2 mV above the limit, since y swings from a rail about 40 mV higher while s2 still dips below ground, and the rail's new PMOS read 1.262 V at fast, with its source at vdd while its drain dipped 2 mV below ground. With 20 kohm in the divider the rail's overshoot at wake had put stage 1 at 1.286 V at tt and stage 2 at 1.265 V at fast.

## Taken back

The loop bench at slow with the mend (by hand, schematic) judged one bad cycle, which fails lock_transistors, a row met at slow. In the first cycle after the reversal to the −10 ps step the offset moved 21 fs away from the threshold (−9.407 to −9.428 ps). On the present rail the same cycle moved 9 fs towards it (−9.465 to −9.456 ps, as in CI). The tank's counts in the two runs agree within 4 kHz, the half step read from them is 0.1068 against 0.1066 MHz, and the div32 delay holds within 0.05 ps through each run. What moved is the tank phase at which the divider edge falls, 65 ps after a tank edge with the mend against 103 ps, and with it the phase of the retimed proportional switching. In both runs that first cycle kept almost none of the roughly 0.1 ps that the half step over the rest of the cycle would give, so its sign follows the switching phase. The same cycle stopped the smaller low-gear unit (design note "Proportional bank: a smaller low-gear unit"): it carries the halves' old state for the retiming delay and the kick of both halves on the bank's vbias. The loop bench at tt read 0 bad cycles with the mend, with step_mismatch 16.4% against 0.96% on the present rail, and at fast 0 bad cycles and 7.3%.

The mend comes back once the first cycle after a reversal corrects with margin at every switching phase. Until then the rows stay pending with their figures on the present rail.

## Bench

The dividers bench starts the tank from a 0.6 V imbalance, holds the dividers in reset for 2 ns through a kit `sg13g2_buf_2` and runs for two div64 periods after the first edge. Each stage's rising edges are placed on the tank's cycle count, interpolated between the tank's rising edges, and a period is the rounded difference. Counting tank edges between the stage's edges instead read 9, 7, 9, 7 for d8 at tt, 0 °C and 1.14 V, where d8's edge sat within a few picoseconds of a tank edge, while d16 counted 16 throughout. The first edge of each stage follows the release and can come up to a cycle early or late (design note "tspc_div2: the first edge after the release depends on the release's phase"), so its period counts only when it is off by more than a cycle. A first count of 65 at slow and 125 °C with one div64 period came from that. KLU's operating point went through singular matrices at 125 °C with tt and ff transistors, so the deck uses the default solver at about 20% more CPU. A crossing takes about 6 CPU-minutes for both band ends.
