# tspc_div2: div32 periods alternating with the div64 stage's state

Consecutive div32 periods alternated in every transistor run. In the loop bench's transistor deck at tt (commit 05e1190, schematic) they read 6663.0 and 6667.9 ps in turn, with exactly 32 tank cycles in each, so the detector saw a pattern of about ±2.4 ps at 75 MHz that the model's dividers do not have. The cause is the clock input of the div64 stage. Its stacked clock devices see different node states when div64 falls and when it rises, so the stage draws 9.10 fC from div32 on one of its edges and 7.75 fC on the other, and every other div32 edge is slower.

## Fix

The div64 stage is now clocked through a kit `sg13g2_buf_1` (`xclk64` in the analog top), whose input load does not depend on the state of div64. The buffer's input is smaller than the stage's clock input, so a `cap_cmim` of 1.7 by 1.7 µm (`xcd32`, about 4.3 fF) on div32 puts back the difference, to keep the div32 edge, and with it the detector's flip point, where they were. The testbenches that copy the divider chain carry the same buffer and capacitor, and so does the detector's threshold deck.

We read the alternation (`div32_alternation_ps`) as the mean absolute difference between each div32 period and the mean of its two neighbours. For periods that alternate this is the difference of consecutive periods, and a steady drift of the period drops out. The loop bench takes it over the closed cycles of each step of its transistor run. The divider testbench takes it over rises 3 to 8 of each run. Its runs were lengthened from 42 to 58 ns for that (86 ns for the wake case), because the first periods after the release still follow the clock rail's settling: at slow the periods from rise 2 read 6667.45, 6666.77, 6666.68 and 6666.66 ps, which gave 0.165 ps over rises 2 to 6 with no alternation in them, and up to 0.275 ps in the 5.2 GHz cases.

## Results

Schematic throughout. The loop bench figure before the fix is read with the same definition from the transistor deck of a run of 05e1190 at tt, and the divider testbench's from a copy of it with the old chain (case `nom`, mean difference of consecutive periods over rises 2 to 6).

| run | tt | slow | fast |
|---|---|---|---|
| loop bench, transistor run, before | 4.60 | | |
| loop bench, transistor run (commit 53168d5) | 0.008 | 0.011 | 0.011 |
| divider testbench, case `nom`, before | 4.13 | | |
| divider testbench, case `nom` | 0.003 | 0.018 | 0.008 |
| divider testbench, worst of the ten cases | 0.028 (wake) | 0.077 (wake) | 0.037 (4.4 GHz, 0.35 V) |

The divider testbench ran with `tools/run_deck bench/divider_tb.sp CORNER` on commit ff6aaa4 at tt and slow. At fast it ran with the wake case's run 8 ns shorter, which does not change its rises 3 to 8. In the old chain's copy at tt the mean div32 delay after the input's zero crossing, over rises 2 to 5, read 102.07 ps, and 102.19 ps with the buffer and the capacitor.

The flip point that the detector's threshold deck measures with the new loads is now −23.02, −43.00 and −15.01 ps at tt, slow and fast (`make loop-codes`, whose decks are those of commit 56c5a0a, schematic), against −24.09, −42.39 and −15.85 ps before. The deck walks the divider edge in 2 ps steps and takes the midpoint of the last early and the first late decision, so these moves of 0.6 to 1.1 ps are within its resolution. The loop bench's own sweep, on the other grid, read −24.03 ps at tt against the table's −23.02. With a 2.2 µm capacitor the same deck read −26.99 ps at tt and with 1.85 µm −25.01 ps, so the flip point moves by roughly 1.4 ps for each femtofarad on div32.

In the stress bench at fast (commit 53168d5, schematic) the new buffer's worst device reads 1.310 V, like the other kit cells on vdd, and the div64 stage's worst 1.422 V. The bench judged 765 devices and found 492 above 1.26 V, the buffer's among them, against 479 in the CI run of fdead17. In the power bench at tt the dividers draw 5.349 mW in lock against 5.346 mW in the CI run of 5a46db2.
