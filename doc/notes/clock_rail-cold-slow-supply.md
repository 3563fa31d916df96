# clock_rail: stage 1 divides by three with slow transistors at 1.14 V in the cold

With slow transistors at 1.14 V the divider chain miscounted in the cold on a rail whose only bleed had its gate at vdd. The dividers bench (`python3 bench/pll_bench.py dividers --corner slow --temp -40 --vdd 1.14`, schematic, on c1f35d0's circuits) drives the chain from the oscillator of `pll_top` at both ends of the band and counts each stage's periods in tank cycles. At −40 °C stage 1 gave d4 every 6 tank cycles at the high end and every 4 to 8 at the low end, and the div32 periods read 43 to 54 and div64 96 to 98 tank cycles (counted between tank edges, as the bench first did). At 0 °C the chain counted 32 at the low end and 48 at the high end (div64 95). The clock rail sat at 0.944 V at −40 °C and 0.958 V at 0 °C. At the slow corner itself (125 °C) it sits near 1.0 V and the chain counts right.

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

## First mend, taken back

The rail must stay near 1.05 V with slow transistors at 1.14 V, while at the fast corner (ff, 1.26 V, −40 °C) it must not rise much above its 1.02 V, since there the kit cells' own edges overshoot. An operating-point deck of the rail with a 0.08 mA stand-in for the stages, fitted to the top deck's levels, swept the bleed's gate voltage and width over tt, ss and ff, −40 to 125 °C and 1.14 to 1.26 V. With the gate at vdd the rail follows the supply and the temperature and hardly the process, since rppd's resistor corner cancels the NMOS corner in the drop. A gate a little above threshold makes the current steep in the supply and the process and turns its temperature slope over.

In the first mend (82a1fae) the only bleed, 85 µm by 1 µm, had its gate at about 0.36 of vdd from five 2 kohm rppd units below a small PMOS. The dividers bench counted exactly 32 and 64 at all 18 crossings (`make divider-crossings` on 82a1fae), and the stress bench read 1.426, 1.338 and 1.509 V at tt, slow and fast (200, 19 and 420 devices above 1.26 V). But it also raised the rail at the three corners by 42, 20 and 26 mV, and the loop bench at slow (by hand, schematic) then judged one bad cycle, which fails lock_transistors. In the first cycle after the reversal to the −10 ps step the offset moved 21 fs away from the threshold (−9.407 to −9.428 ps), where the present rail moved it 9 fs towards it. The tank's counts and the half step were the same within 4 kHz, but the divider edge fell 65 ps after a tank edge against 103 ps, and with it moved the phase of the retimed proportional switching. That first cycle keeps almost none of the roughly 0.1 ps that the half step gives a cycle, so its sign follows the switching phase (design note "Proportional bank: a smaller low-gear unit"). The loop bench at tt read step_mismatch 16.4% against 0.96%.

## Mend: two bleeds

The rail now keeps its level at tt, slow and fast and rises only where slow transistors, low supply and cold come together. Two bleeds share the drop. A small NMOS (1 µm by 1 µm) keeps its gate at vdd, and a wide one (110 µm by 1 µm) has its gate at about 0.36 of vdd, from eleven 1 kohm rppd units below a 2 µm PMOS. Near threshold the wide bleed's current falls steeply with slow transistors, low supply and cold together. The operating-point deck above swept both widths and the divider ratio, and the chosen point left the rail at the three corners within 20 mV of the old one while raising it from 0.94 to 1.05 V with slow transistors at 1.14 V and −40 °C. With 1 kohm units the bleed's gate follows the header within about 2 ns at wake, as in the first mend.

The rail alone at wake (a transient of `clock_rail` with the 0.08 mA stand-in, en stepped at 5 ns, scratch deck, schematic):

| corner | rail before, after (V) | within 5 mV of its level after en, before, after (ns) | overshoot after (mV) |
|---|---|---|---|
| tt | 0.998, 1.017 | 22.8, 20.9 | none |
| slow | 0.986, 0.985 | 29.8, 29.5 | none |
| fast | 1.007, 1.006 | 17.0, 19.9 | 20 |
| ss, 1.14 V, −40 °C | 0.933, 1.037 | 30.4, 31.0 | none |

`make divider-crossings` on the mend (schematic; clock rail at the low and the high band end) counted exactly 32 and 64 tank cycles in every judged period at both ends of the band:

| corner | temp (C) | vdd (V) | clock rail (V) | div32 (cycles) | div64 (cycles) | verdict | CPU-minutes |
|---|---|---|---|---|---|---|---|
| tt | -40 | 1.14 | 1.0052, 1.0033 | 32, 32 | 64, 64 | exact | 6.68 |
| tt | -40 | 1.26 | 1.0661, 1.0639 | 32, 32 | 64, 64 | exact | 6.65 |
| tt | 0 | 1.14 | 0.9953, 0.9933 | 32, 32 | 64, 64 | exact | 6.34 |
| tt | 0 | 1.26 | 1.0604, 1.0582 | 32, 32 | 64, 64 | exact | 5.91 |
| tt | 125 | 1.14 | 0.9678, 0.9659 | 32, 32 | 64, 64 | exact | 5.76 |
| tt | 125 | 1.26 | 1.0454, 1.0433 | 32, 32 | 64, 64 | exact | 6.14 |
| slow | -40 | 1.14 | 1.0436, 1.0415 | 32, 32 | 64, 64 | exact | 6.74 |
| slow | -40 | 1.26 | 1.1161, 1.1138 | 32, 32 | 64, 64 | exact | 6.75 |
| slow | 0 | 1.14 | 1.032, 1.03 | 32, 32 | 64, 64 | exact | 6.74 |
| slow | 0 | 1.26 | 1.106, 1.1036 | 32, 32 | 64, 64 | exact | 6.54 |
| slow | 125 | 1.14 | 0.9965, 0.9947 | 32, 32 | 64, 64 | exact | 5.85 |
| slow | 125 | 1.26 | 1.0775, 1.075 | 32, 32 | 64, 64 | exact | 5.86 |
| fast | -40 | 1.14 | 0.9614, 0.9598 | 32, 32 | 64, 64 | exact | 5.5 |
| fast | -40 | 1.26 | 1.013, 1.0112 | 32, 32 | 64, 64 | exact | 5.63 |
| fast | 0 | 1.14 | 0.956, 0.9544 | 32, 32 | 64, 64 | exact | 5.7 |
| fast | 0 | 1.26 | 1.0146, 1.0128 | 32, 32 | 64, 64 | exact | 5.09 |
| fast | 125 | 1.14 | 0.942, 0.9403 | 32, 32 | 64, 64 | exact | 4.59 |
| fast | 125 | 1.26 | 1.0178, 1.016 | 32, 32 | 64, 64 | exact | 4.95 |

The loop bench by hand on the mend (schematic) judged no bad cycle at any corner. At slow the first cycle after the reversal to the −10 ps step moved 8.1 fs towards the threshold (−9.6165 to −9.6084 ps), against 9 fs on the old rail, so it keeps as little margin as before.

| loop bench | tt | slow | fast |
|---|---|---|---|
| wander (ps), old rail in the CI run of 311938f | 0.643 | 0.570 | 0.504 |
| wander (ps), mend | 0.612 | 0.635 | 0.678 |
| step_mismatch, old rail | 0.98% | 8.82% | 5.75% |
| step_mismatch, mend | 6.76% | 11.52% | 5.88% |
| bad cycles, mend | 0 | 0 | 0 |

The stress bench by hand (schematic), old rail on c1f35d0 and the mend:

| corner | largest (V), old, mend | above 1.26 V, old, mend | stages 1 to 3, worst, mend |
|---|---|---|---|
| tt | 1.426, 1.426 | 198, 198 | 1.247 V, `xt1.xm6` (1.218 V before) |
| slow | 1.343, 1.338 | 21, 19 | 1.143 V, reset inverter |
| fast | 1.509, 1.509 | 420, 422 | 1.264 V, reset inverter |

The largest figure at each corner stays the detector's latch. At fast the bleed gate's PMOS reads 1.262 V, with its source at vdd while its drain dips 2 mV below ground.

The divider edge moves a little at tt, so the dividers' restart there moved from 3.719 to 3.562 oscillator cycles (bench restart, schematic), and the logic bench's tables were renewed from it (`make restart-table`).

## Bench

The dividers bench starts the tank from a 0.6 V imbalance, holds the dividers in reset for 2 ns through a kit `sg13g2_buf_2` and runs for two div64 periods after the first edge. Each stage's rising edges are placed on the tank's cycle count, interpolated between the tank's rising edges, and a period is the rounded difference. Counting tank edges between the stage's edges instead read 9, 7, 9, 7 for d8 at tt, 0 °C and 1.14 V, where d8's edge sat within a few picoseconds of a tank edge, while d16 counted 16 throughout. The first edge of each stage follows the release and can come up to a cycle early or late (design note "tspc_div2: the first edge after the release depends on the release's phase"), so its period counts only when it is off by more than a cycle. A first count of 65 at slow and 125 °C with one div64 period came from that. KLU's operating point went through singular matrices at 125 °C with tt and ff transistors, so the deck uses the default solver at about 20% more CPU. A crossing takes about 6 CPU-minutes for both band ends.
