# Loop and model benches cut towards the CI budget

The whole CI run of 9e92597 spent 257 CPU-minutes, of which the loop bench took 45 to 49 a corner and 45 more in the detector fault's rerun, and the model bench 20 to 25 a corner. Each deck now writes its own CPU seconds and peak memory to `cpu.txt` in its folder, from `wait4` on the ngspice process, so that the cost of every deck can be read after a run. The figures below are CPU seconds from those files, from benches run by hand on a machine shared with other runs (schematic), so they carry some of the load's slowdown.

## What was cut

- **Fit deck.** The deck toggled all eight fine bits and all four proportional halves between reference reads, 25 reads in about 340 ns, about 1100 CPU-seconds a corner. The low-gear runs move only the fine bits that change within one code of the operating code (bits 0 and 1 at a code of the form 4k+1) and the two low-gear halves, so the deck now toggles only those, 9 reads. The other bits take binary weights of the measured LSB and the acquisition halves the low halves' mean weight. Both are held in every low-gear run, so the model's frequency at the operating codes stays exact. The deck is 94 ns with a 40 ns lead and took 289 to 330 CPU-seconds.
- **Transistor decks.** The +10 ps and the −10 ps steps ran in two decks, each with its own 12 ns lead and count. They now share one deck: after the first ten closed cycles the deck stops while the reference is low, reads its latest divider edge and moves the reference's phase so that the next divider edge meets it 10 ps early. One deck took 779 CPU-seconds at fast, against 430 to 530 for each of the two decks before.
- **Settling run.** It starts 20 ps off instead of 30 ps, so it needs about a third fewer cycles to its crossing (94 cycles at fast, 155.6 CPU-seconds).
- **Tuning decks.** Each segment after the first is its slowest restore over the three corners (CI run of 9e92597) plus the read's hold and window and 5 ns. The high deck went from 132 to 109 ns and the low deck from 104 to 102 ns. The model bench by hand took 17.5 CPU-minutes at slow (restore 13.5 ns, every read settled).

## What was tried and not kept

- **A 30 ns fit lead.** At slow (coarse 10, fine 137, tail code 5) the residual was 11.8 kHz against the 10.5 kHz limit at T/50, all of it at the first reference reads. A 40 ns lead passes there (7.9 kHz in an earlier run by hand).
- **A time step of T/40.** The tank deck took 10% fewer time points (223 against 248 a nanosecond at slow), not the 20% the step suggests, since the truncation rule still shortens steps around code changes. With a 30 ns lead the residual at slow rose to 24.6 kHz (11.8 kHz at T/50), and a 50 ns lead gave 3.5 kHz. The trapezoidal frequency error also grows from 5.5 to 8.6 MHz low (tt, 20 ns of tank, schematic). The decks stay at T/50.
- **Fit steps from an AC run.** An AC sweep of the tank at tt (coarse 24, fine 97, tail code 2) put the resonance at 4.579 GHz against 4.7996 GHz in the transient, and read 0.143 MHz for fine bit 0 and 0.125 MHz for a low-gear half, against 0.128 and 0.120 MHz from the transient fit. Scaled by the cube of the frequency ratio, the AC steps are 0.78 (fine bit) and 0.84 (half) of the transient ones, so a single calibration factor does not serve both kinds, and each would need its own transient read at the corner. The deck agreement that the count is compared with also needs a transient read at the operating codes. Not kept.

## Preset codes and the steps in two decks

The loop bench's tail search and coarse scan ran before every other deck, and the transistor deck with the count and both steps after them, so the bench's wall time was the sum of the two (15.9 minutes at tt by hand, 24.5 CPU-minutes, with three other benches sharing the machine). The faults check reruns this bench at tt alone after the spec check, so its wall time counts twice in the CI run.

- The search and the scan now run once a corner in `make loop-codes` (`bench/loop_codes.py`), which writes the tail, coarse and fine codes and the frequency aimed at to `bench/corners/loop_codes.json`. The loop bench starts every deck at those codes at once. The model bench runs the same tail search at the START codes at every corner and fails when its code differs from the table's, so a table left stale by a change to the oscillator stops the CI run. A single read of the detector at the preset code inside the loop bench was tried first (102 to 123 CPU-seconds a corner) and dropped for that.
- The +10 ps and the −10 ps steps run in two decks side by side again. Both count the divider before their step, and the bench fails if their counts differ by more than 1 kHz, since the two decks are the same until the reference starts.

At tt the bench then took 7.9 minutes of wall time and 23.5 CPU-minutes, with the same codes and the same figures as before except the steps (start −9.56 ps instead of −10.03 ps for the −10 ps step, correction 0.1638 against 0.1650 ps a cycle, step mismatch 2.98 % against 2.27 %), run by hand on a shared machine, schematic. Each step deck took 382 to 384 CPU-seconds against 616 for the deck with both steps, and the search with the scan (284 CPU-seconds) no longer runs in the bench.

## Where the cost is now

At fast the loop bench took 30.2 CPU-minutes and 20.2 minutes of wall time by hand: the tail search with the coarse scan 428 s (three tail steps), the detector sweep 99 s, the fit 289 s, the transistor deck 779 s, the settling run 156 s and the model's own runs 61 s. The tail search and the transistor deck are most of it. The search follows the logic's steps and reads, and the transistor deck holds the count and twenty closed cycles on every analog block, so neither has been shortened further.

## CI after the preset codes

With the clock rail back in the top, each step deck takes 464 to 499 CPU-seconds, so the loop bench took 26.1 to 27.7 CPU-minutes a corner in the CI run of 21554c2, still over its 20. The spec check took 1204 s for about 150 CPU-minutes of benches, close to what 8 cores allow, and the faults check 546 s, which is the loop bench's chain at tt (detector threshold, then a step deck). With the tests run beside signoff the whole run took 1776 s and 178.2 CPU-minutes. The run of 28cab77, with the same benches and the tests before signoff, took 1957 s and 192.0 CPU-minutes on the same machine, so the 30 minutes are met with little to spare.

## Parallel copies as one instance, not kept

A tank deck spends about 85% of its time loading the matrix, and every deck that feeds another steps at T/50, so its cost follows the device count and not the truncation rule. The fine bank held 38 cells (7 LSB cells and 31 eight-LSB cells, each with two NQS varactors) and the proportional bank eight acquisition cells, each bit's copies wired to the same nodes. They are now one instance a bit with m. An AC run of both banks at 4.8 GHz (tt, schematic) gives the same differential capacitance to seven digits, 61.415 fF at fine code 0 and 44.487 fF at 255, before and after.

A 20 ns tank deck at tt (coarse 25, fine 133, tail code 4, schematic) dropped from 6961 to 3361 equations and from 83.3 to 66.5 CPU-seconds, run side by side on a loaded machine. Its frequency read 4.800788 and 4.800778 GHz. The loop bench at tt then took 31.5 CPU-minutes against 33.0, with the step decks at 576 to 590 against 620 to 633 CPU-seconds, on a machine that ran the detector threshold deck about 10% slower (by hand, schematic). The reads of the fit moved by a few kHz with the new matrix, which is the fit's precision: the low-gear half read 0.1075 MHz against 0.1148 and the step mismatch 7.1% against 2.2%, with the fit residual at 2.2 kHz.

The change was taken back. signoff writes its own netlist of the cells, and in it the copies' m was lost: an AC run of the fine bank from signoff's netlist gave 12.58 fF at fine code 0 against 50.91 fF from the bench's own, at tt. In the CI run of d826756 the loop bench's count then put the reference at 152.73 MHz at tt against 150.02 MHz, the power bench's locked codes put it at 153.04 MHz, outside its range, and the model bench's tail search at slow chose code 6 against the table's 7. The cause is an ngspice trap. The m of an X line reached the devices inside only when the called subcircuit was defined after its caller: signoff's netlist puts fine_bank_cell1 and fine_bank_cell8 ahead of fine_bank, and the same AC run on that netlist with the two definitions moved after fine_bank read 50.91 fF again (ngspice 45, tt, schematic). The copies are written out again, one instance each, until the cells can carry their count as a parameter of their own devices.

## Detector threshold beside the step decks

The step decks placed their reference from the detector's flip point, so the threshold sweep (about 130 CPU-seconds) ran before them on the transistor path. The flip point now also stands in the loop-codes table, and the decks place their steps from it while the sweep runs beside them. The measured flip point judges the runs, so a stale table moves both steps the same way, and a step that lands within the ten cycles' correction of the threshold shows up as bad cycles. The bench prints both. At tt the bench took 9.9 minutes of wall time against 13.5 (by hand, schematic).

## Settling run at a longer maximum step, not kept

The settling run steps at most 10 ps. At 20 ps it took 145 against 214 CPU-seconds at tt and kept its wander (0.500 against 0.504 ps), but the threshold that its own decisions place moved from 0.19 to 0.79 ps and the crossing from cycle 106 to 108. At 40 ps it took 96 CPU-seconds, the threshold read 0.95 ps and the wander 0.96 ps. The edge times lose about half a picosecond, which is more than the limit cycle's own size, so the run stays at 10 ps.

The sweep itself now spans 16 ps either side of the table's flip point instead of the 70 ps that `make loop-codes` sweeps to find it, 17 cycles instead of 36. At tt it read −24.17 ps against −24.09 ps for the whole sweep, which lies on the other grid of the 2 ps walk, and took 63.5 against 99 to 112 CPU-seconds (by hand, schematic). A flip point outside the span fails the bench with a request to renew the table.

## Both steps in one transistor deck

The +10 ps and the −10 ps steps ran in two decks side by side, each with its own lead, release, rail wait and count, about 56 ns of 135 before the reference started. They share one deck again: after the count the reference is placed for the +10 ps step, and after its ten cycles the deck stops while the reference is low, finds the divider edge that met the tenth reference edge and moves the reference's phase so that the next divider edge meets it 10 ps early. The loop has then run ten low-gear cycles, whose integral moves the frequency by about 5 kHz. At tt (by hand, schematic) the deck took 876 CPU-seconds against 1166 for the two, the −10 ps step started at −8.90 ps against −8.45, the correction read 0.1661 against 0.1650 ps a cycle, and no cycle was bad. The loop bench took 25.7 CPU-minutes against 31.5. Its transistor path is now one deck long, about 880 CPU-seconds against the model path's 560, which is what the faults check waits for.
