# Coarse steps alternate with the binary cells

The tuning bench at tt (every coarse code at fine codes 0 and 255, 1.5 ns settling and a 2 ns window a code) gave a mean coarse step of 12 MHz but a repeating pattern over each group of four codes of about 6, 14, 10 and 24 MHz. The step from code 4k+3 to 4k+4, where b0 and b1 turn off and one thermometer cell turns on, is the largest, and the fine range of 29 to 46 MHz then spans only 1.53 of those local steps against the required 2 (1.40 at slow, 1.88 at fast).

The cause is the restore of a cell that turns off, not the weights. An AC run of the bank at its operating point gives uniform weights, 4.47 to 4.88 fF a code at tt. On the first cell the restore testbench (code 27 to 28, tt, schematic) read the floating nodes down to −0.28 V and the frequency still moving by 0.78 MHz between the two halves of the last 5 ns, 15 ns after the step, so a window 1.5 ns after each step sees part of the on-state capacitance of every cell that has just turned off.

The cell was reworked for a fast restore (see the note on the coarse bank restore). It now restores to 0.1 MHz in 9.6 ns at tt (14.8 ns at slow, 8.2 ns at fast, each an upper bound limited by solver noise), so the tuning bench needs at least that much settling after each step before its window, or steps taken from an AC sweep of the tank at its operating point with transients only at the worst steps and the ends. The row fine_span stays on the pending list until the tuning bench is run that way.
