# Settling run keeps its 10 ps step

The settling run (model oscillator and dividers, transistor detector, logic) is the longest small deck of the loop bench, about 350 reference cycles and 5.7 CPU-minutes at tt with a 10 ps step limit. Since the phase-domain oscillator is exact at any step, a larger limit was tried once at tt on the same fitted model and preset (schematic detector).

| step limit | CPU | crossing | threshold from its own decisions | recrossings in 32 cycles | wander |
|---|---|---|---|---|---|
| 10 ps | 5.7 min | cycle 140 | 0.24 ps | 6 | 1.02 ps |
| 40 ps | 2.4 min | cycle 138 | 0.91 ps | 1 | 1.20 ps |
| 20 ps | not read | not read | not read | 0 | not read |

At 40 ps the model's 40 ps divider edge is crossed in one or two steps, so the detector's flip point moved by 0.7 ps and the run failed its own check of three recrossings. A 20 ps limit was tried later in a whole loop bench run at tt, with the fine and prop lines slowed by their RC. That run failed its own check: the offset did not recross zero in the 32 cycles after the crossing, and the bench stopped before printing the other figures. The run keeps the 10 ps limit. It is shortened instead by sizing its length from the mean of the two low-gear halves rather than the smaller one.
