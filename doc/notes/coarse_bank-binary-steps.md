# Coarse steps alternate with the binary cells

The tuning bench at tt (every coarse code at fine codes 0 and 255, 1.5 ns settling and a 2 ns window a code) gave a mean coarse step of 12 MHz but a repeating pattern over each group of four codes of about 6, 14, 10 and 24 MHz. The step from code 4k+3 to 4k+4, where b0 and b1 turn off and one thermometer cell turns on, is the largest, and the fine range of 29 to 46 MHz then spans only 1.53 of those local steps against the required 2 (1.40 at slow, 1.88 at fast).

The cause is not settled. Either the binary cells' capacitance does not scale with their weight (their devices scale with `units`, but the fixed wiring and the follower and bleed devices do not scale alike), or a cell that turns off needs more than 1.5 ns before its floating nodes are pumped back up, so the window sees part of its on-state capacitance. The first is a design fix in `coarse_bank.sp`, the second a longer settle after each step in the tuning bench. The row fine_span stays on the pending list until one of them is shown by a run with a longer settle.
