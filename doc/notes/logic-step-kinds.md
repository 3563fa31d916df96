# One learned step for every kind of coarse transition

With the tables from the mended oscillator's tuning record, the bank's steps between neighbouring codes fall into three groups at tt: about 68 fine LSB where b0 turns on, 73 where b1 replaces b0 and 86 where a thermometer cell replaces both. One learned step for every transition leaves up to 18 LSB (2.5 MHz) at a step of another kind.

In the logic bench at tt (model), the first version kept one step for each kind but started the two kinds not yet served from the one learned after the search. The lock at 147.5 MHz learned a cell step of 85 LSB, and the coarse steps forced from lock then showed excursions of 220 ps at every b0 step and 108 ps at a b1 step (case `coarse_step_refreshed`). The refresh did not help, because a step that far off sent the loop from MIDDLE back to ACQUIRE on the long imbalance, and entering ACQUIRE dropped the pending refresh. All three steps stayed at 85 to 86.

Two changes mended it:

- The kinds not yet served start from the learned one scaled by the bank's ratios (b1 1.070 and a cell 1.258 times b0). The model bench's tuning records give those ratios within 0.5% at tt, slow and fast, and at both ends of the band.
- A step taken in lock keeps its refresh pending through ACQUIRE, so the next settled exit refreshes it. A coarse step in ACQUIRE, a search or a wake drops it.

The same cases then gave 0.3 to 0.6 ps for every step, the first of each kind included, and the refreshed steps read 68, 73 and 86 LSB. A copy of the RTL with the bank lines fed from the coarse code one cycle before the integral load gave 27 to 34 ps in the same cases, as the design review's R24 expects, so the case sees the same-edge change.

The case `learned_step` failed on the new tables, as noted with them. The loop stays at the second code of the learning (30 rather than 29), and from there the warming of 170 LSB needs two coarse steps, which the case took for an extra step. The case now counts the steps that the fine range needs from the code where the loop locked, and passes with two.
