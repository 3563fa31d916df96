# Transistor run not started in lock

The transistor run of the loop bench placed its reference at the frequency counted while the reference was held off. The detector's flop then holds one decision, so both low-gear halves sat at one level, a half-step away from the frequency about which the loop dithers in lock. Each step was therefore corrected at the half-step plus that offset on one side and at the half-step less it on the other. In a run of commit 05e1190 at tt (`PLL_BENCH_WORKERS=2 python3 bench/pll_bench.py loop --corner tt` on a clean copy, schematic) the count read 4.800763 GHz with both halves low, and the +10 ps step corrected at 0.388 ps a cycle while the −10 ps step moved the wrong way at 0.053 ps a cycle. The offsets also zigzagged by about 2.5 ps from cycle to cycle with the divider's alternating periods (design note "tspc_div2: div32 periods alternating with the div64 stage's state"). The bench averaged the two slopes into 0.168 ps a cycle, which cancels the offset, and judged only the sign of each decision, so it read no bad cycle.

## Counts at both levels

The deck now sets the detector's held decision with lone reference edges and counts the tank with the halves at each level in turn (A, B, A):

- The first edge comes 1 ns before the dividers' release, while div32 is held low, so the detector decides late and both halves are high (A).
- The deck counts 32 tank cycles from 19 ns, after the fast part of the tank's start-up has settled at tt.
- It stops, reads its latest div32 rise and places one reference edge while div32 is high, between 0.05 and 0.45 of a divider period after the rise, which sets both halves low (B). It counts again 4 ns later, the halves' settling time in the fit deck.
- A third edge, placed while div32 is low, sets A again for the last count.

The two A counts are drawn in a line to the time of the B count, so a linear drift drops out. The centre is the mean of that line and the B count, the half-step half their difference, and the reference then starts at the centre's period. `meas` rounds its results to seven digits, so each count is measured as one interval of 32 cycles (0.15 ppm), and the bench reads every count again from the saved tank and checks the halves' levels over it.

The model's own steps now start at its centre too, the frequency midway between its two held decisions, and each step's rate is compared with the model's on its own. A cycle is also judged bad when its offset has moved away from the threshold since the cycle before. `start_offset_rate_ps`, the half-difference of the two steps' rates, shows whether the run started in lock.

The counts and the three decision edges lengthen the deck by about 6.7 ns, from the first reference edge at 46.2 ns to 52.9 ns at tt. The old count began 1.5 divider periods after the release and the deck stopped 1.1 periods after its last edge, which left little to take back.

## Results

Loop bench on commit 53168d5, one corner at a time (`PLL_BENCH_WORKERS=2 python3 bench/pll_bench.py loop --corner CORNER`). The counts and steps run with every analog block on transistors (schematic), and the model's steps on the behavioural oscillator fitted at the same codes.

| figure | tt | slow | fast |
|---|---|---|---|
| counts A, B, A (GHz) | 4.800986, 4.800756, 4.800995 | 4.805173, 4.804979, 4.805205 | 4.800175, 4.799911, 4.800183 |
| half-step, deck and fit (MHz) | 0.1175, 0.1131 | 0.1057, 0.1040 | 0.1340, 0.1465 |
| reference (MHz) | 150.0273 | 150.1589 | 150.0014 |
| deck agreement, centre against the fit's centre (MHz) | 0.0244 | 0.0226 | 0.0030 |
| +10 ps and −10 ps step rates (ps a cycle) | 0.1589, 0.1769 | 0.1586, 0.1468 | 0.1790, 0.2093 |
| model's rates (ps a cycle) | 0.1554, 0.1569 | 0.1420, 0.1439 | 0.2019, 0.2033 |
| `start_offset_rate_ps`, model's in brackets | −0.0090 (−0.0007) | 0.0059 (−0.0010) | −0.0152 (−0.0007) |
| `step_mismatch_pct`, +10 ps and −10 ps in brackets | 12.75 (2.26, 12.75) | 11.75 (11.75, 2.01) | 11.35 (11.35, 2.97) |
| bad cycles | 0 | 0 | 0 |
| wander of the settling run (ps) | 0.685 | 0.572 | 0.853 |
| `div32_alternation_ps` | 0.008 | 0.011 | 0.011 |
| CPU-minutes, bench (transistor deck alone) | 30.00 (17.0) | 25.97 (14.5) | 29.75 (17.3) |

Against the CI run of 05e1190, where one step ran at 0.32 to 0.37 ps a cycle and the other near zero, the half-difference of the two rates is now 0.006 to 0.015 ps a cycle, 4 to 8% of the mean rate. Every row stays within its limit (wander at most 20 ps, no bad cycle, mismatch at most 20%).

The run did start in lock. At tt, read over 16 tank cycles from the saved tank, the B level had settled within about 1.5 ns of its decision edge, and the centre from the counts agrees with those reads within about 2 kHz. The remaining asymmetry comes from the tank itself, which keeps moving after the counts. Over the +10 ps step (54 to 120 ns) the tank ran 990.6 kHz above 4.8 GHz on average, 117.6 kHz above the centre, and over the −10 ps step (121 to 186 ns) 744.4 kHz, 128.6 kHz below it, falling from 759 to 738 kHz. The ratio of those offsets (0.914) matches the ratio of the two rates (0.898). The two A counts had risen by 8.6 kHz between 22 and 45 ns at tt and by 31.7 kHz at slow, so the tank's start-up settling is neither finished nor linear in the first 190 ns of the deck. A deck that starts from a settled tank, or counts taken again between the steps, would take this out. Neither was tried.

The transistor deck now runs to 185.9 ns at tt against 179.2 ns, with 44,840 time points against 43,211 (3.8% more). In a run of 05e1190 by hand at tt on the same machine the deck took 969 CPU-seconds and the bench 29.32 CPU-minutes, so the bench's figures above lie within the spread of runs on a shared machine, and the bench stays over its 18 CPU-minutes a corner.

After the low-gear unit was made smaller (merge 2414504, loop-codes table not renewed), the bench at tt read a half-step of 0.0841 MHz against 0.0862 MHz from the fit, step rates of 0.1272 and 0.1183 ps a cycle against the model's 0.1185 and 0.1196, `start_offset_rate_ps` 0.0045, `step_mismatch_pct` 7.36, no bad cycle, a wander of 0.200 ps and 26.18 CPU-minutes. Slow and fast were not run on that commit.
