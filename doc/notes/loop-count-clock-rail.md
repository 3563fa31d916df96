# Transistor run drifted after the first TSPC stages moved onto the clock rail

With TSPC stages 1 to 3 on `clock_rail`, the loop bench at tt (coarse 24, fine 97, tail code 2, schematic) read one bad cycle. Both steps ran the same way: the +10 ps step corrected from 10.95 to −0.38 ps in ten cycles, and the −10 ps step ran away from −9.08 to −17.42 ps, with every count right. The count of tank edges inside the two counted divider periods gave 4799.43 MHz, but the divider edges themselves spanned 64 cycles at 4798.95 MHz, so `deck_agreement_mhz` read 0.506 against 0.017 before.

The divider edges drifted against the tank by about 0.7 ps a period during the count. The dividers were released at the end of the 12 ns lead, and only then did the first stages start to draw their switching current from the rail, whose 250 Ω and 15 pF settle with about 4 ns. The count started 10 ns after the release, while the rail was still moving and with it the stages' delay. The reference was placed at the counted period, so once the rail had settled the divider ran 0.5 MHz faster than the reference and both steps drifted by about 1 ps a cycle.

We first released the dividers 1 ns after the kick, so that the rail would settle while the tank started. At tt that cleared the bad cycle (deck agreement 0.070 MHz, no bad cycle), but at slow a stage fell into dividing by three while the tank's swing was still building, and the count read a 100.08 MHz reference (CI run of bd241b0, bench loop, slow, schematic). The logic never releases the dividers before the swing has settled, so that start was not kept. With the release after the lead again and the count 3.5 periods after it, the slow corner's transistor deck placed its reference at a 4.994 ns period, 200 MHz, so the chain divided by 24 there (CI run of a821e92, bench loop, slow, schematic), although the divider testbench at slow counts right at 4.8 GHz with 0.48 V a side.

The TSPC stages, the converter and the top were then put back as they were before the rail, and the loop bench counted as before.

## Cause and fix

The miscount came from the converter, not from the chain. On its own rail, with the standby footer in series, its squaring inverter was too weak at slow, so stage 1's clock stopped 0.1 V below the stage's rail with edges of about 200 ps and stage 1 divided by three (design note "cml_to_cmos: output on its own rail too weak for stage 1 at slow"). The squaring inverter is now twice as wide and has no footer. Stages 1 to 3 are back on the rail with their mends, the converter's output has its own rail again, and the count again starts 3.5 periods after the release.

## Loop bench at slow with the fix

The loop bench at slow on 35557c1 (schematic) chose tail code 5, coarse 10 and fine 125, counted 32 cycles in every divider period and placed its reference at 150.118 MHz. It read no bad cycle, a correction of 0.154 ps a cycle against 0.149 for the model (3.0% apart) and a settling wander of 0.409 ps. It took 22.8 CPU-minutes and 13.7 minutes of wall time.

`deck_agreement_mhz` read 0.166, against 0.035 before the rail. The tank itself ran at 4.80395 GHz from 20 ns on, within about 10 kHz of the tank deck's figure at the same codes, so the gap is in the count. The divider's delay after the tank edge still rose from 93.6 to 94.0 ps across the two counted periods (39.7 to 53.1 ns), and that 0.45 ps over 13.3 ns reads as 0.16 MHz. Before that it had risen from 85 to 96 ps while the shared rail fell from 1.026 V before the release to 0.997 V, within 0.5 mV only about 22 ns after the release (short top deck, slow, schematic). div32's delay also alternates by about 3 ps with the state of the div64 stage, which a count over two periods cancels.

The count therefore needs to start later at slow, about 5.5 periods after the release instead of 3.5, or the rail must carry the stages' current before the release. Neither has been run yet.
