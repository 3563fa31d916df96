# bbpd: a short bench for the decision's sign

The planted fault that swaps the detector's inputs in the analog top was caught by the loop bench's transistor deck at tt, which costs 20 to 26 CPU-minutes. The detector bench (`python3 bench/pll_bench.py detector`, row `detector_sign`) now catches it in under two.

## The bench

The bench takes the detector's instance line from the analog top, so it drives the pins as the top wires them, and places it in a deck of its own:

- the reference and the divider come from PWL sources with 40 ps edges through a kit inverter each, as in the detector testbench;
- each gear line carries its 4 fF wire and one inverter, and `up` its 3 fF wire and one logic input (the inverter stands for the varactor driver's `sg13g2_buf_1`, which signoff's netlist does not hold, since it holds only the kit cells that the listed blocks use);
- div32 carries its 5 fF wire.

Each run is two reference cycles: the first presets a decision and the second is read after its retiming. We first read both ends of a span of ±64 ps about the loop-codes table's flip point, which gives the polarity and proves that the detector resolves. A bisection of 8 runs then finds the flip point after an early preset and after a late one, and their mean is the flip point. The divider edge is then placed 2 ps late for three cycles, 2 ps early for three, and alternately late and early for four more, and each decision is judged against its own offset at the pins. A divider edge later than the flip point must read up. The bench prints `wrong_sign_decisions` and fails if a read is missing or if the placed edges reach the pins more than 0.5 ps off their plan.

| figure (schematic) | tt | tt, inputs swapped | slow | fast |
|---|---|---|---|---|
| wrong_sign_decisions (of 10) | 0 | 10 | 0 | 0 |
| flip point at the pins | −33.37 ps | −32.37 ps | −62.15 ps | −27.95 ps |
| hysteresis | −1.0 ps | −1.0 ps | −1.0 ps | −0.5 ps |
| CPU-minutes | 1.53 | 1.43 | 1.46 | 1.60 |

Every column comes from `signoff sim signoff/pll.toml detector --corner CORNER` on 41f33a0 or 3d0a199, which hold the same bench, the swapped one on a copy of the tree with the fault's patch applied. The hysteresis is resolved to the bisection's 0.5 ps. The flip point differs from the loop-codes table's (−24.1 ps at tt) because the divider edge comes from an inverter here and from a TSPC stage in the loop decks. The row runs at tt alone, since the bench takes about 1.5 CPU-minutes a corner and the detector testbench and the loop bench already judge the decisions at every corner.

## What was changed on the way

- **Time step.** The first version stepped at 1 ps as the detector testbench does and took 9.3 CPU-minutes at tt. It now steps at 5 ps at most, as the loop's threshold deck does.
- **The div64 stage as a load.** With the div64 TSPC stage on div32, the divider edges reached the pins 31.4 and 34.9 ps after their sources on alternate cycles at tt, because the stage's clock load changes with its state. The bisection reads only the second cycle of a run, so the placed edges of the other parity landed 3.6 ps early and four +2 ps cycles read down. The stage is left out of this bench. The top hangs xt5 on div32 in the same way, so its divider edges may alternate as well. That was not measured.
- **Failed reads.** A read starts at −1 and is counted as failed if it stays below −0.5 V. A low output read −16 nV, which a test against zero took for a failed measure.
