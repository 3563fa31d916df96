# tspc_div2: div32 periods alternating with the div64 stage's state

Consecutive div32 periods alternated in every transistor run. In the loop bench's transistor deck at tt (commit 05e1190, schematic) they read 6663.0 and 6667.9 ps in turn, with exactly 32 tank cycles in each, so the detector saw a pattern of about ±2.4 ps at 75 MHz that the model's dividers do not have. The cause is the clock input of the div64 stage. Its stacked clock devices see different node states when div64 falls and when it rises, so the stage draws 9.10 fC from div32 on one of its edges and 7.75 fC on the other, and every other div32 edge is slower.

## Fix

The div64 stage is now clocked through a kit `sg13g2_buf_1` (`xclk64` in the analog top), whose input load does not depend on the state of div64. The buffer's input is smaller than the stage's clock input, so a `cap_cmim` of 1.7 by 1.7 µm (`xcd32`, about 4.3 fF) on div32 puts back the difference, to keep the div32 edge, and with it the detector's flip point, where they were. The testbenches that copy the divider chain carry the same buffer and capacitor, and so does the detector's threshold deck.

We read the alternation (`div32_alternation_ps`) as the mean absolute difference between each div32 period and the mean of its two neighbours. For periods that alternate this is the difference of consecutive periods, and a steady drift of the period, such as the clock rail's settling after the release, drops out. The divider testbench takes it over rises 2 to 6 of each run, and the loop bench over the closed cycles of each step of its transistor run.

## Results

Divider testbench at tt, schematic, the case `nom` (4.8 GHz, 0.5 V a side), in a copy of `bench/divider_tb.sp` with a print of the mean div32 edge time against the input's phase added (commit 56c5a0a against the chain of 05e1190):

| chain | div32_alternation_ps | mean div32 delay after the input's zero crossing (ps) |
|---|---|---|
| div64 stage on div32 | 4.13 | 102.07 |
| div64 stage through the buffer, capacitor on div32 | 0.057 | 102.19 |

The other cases of that run read 0.007 to 0.147 ps. The wake case reads 1.62 ps, against 5.7 ps with the old chain, because its first counted period is 4.9 ps short while the clock rail settles after the wake (6661.8, 6666.5, 6666.7 and 6666.7 ps). The testbench therefore leaves the wake case out of its worst figure and prints it on its own.

The mean delay moved by 0.12 ps. The flip point that the detector's threshold deck measures with the new loads is in the loop-codes table.
