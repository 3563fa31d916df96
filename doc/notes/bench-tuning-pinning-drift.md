# Tuning bench reads at coarse 0 wait for the pinning bias

With the mended banks the tuning bench still stopped on its settled-read check at every corner. The first code of the high deck (coarse 0, fine 0) held 40 ns and needed 35.9 ns at slow and 36.3 ns at fast to come within 0.1 MHz of its window, where the check allows 34 ns (tuning bench, slow and fast, schematic). The frequency was not restoring from a step there. It kept rising at about 0.045 MHz/ns from 20 to 38 ns at fast, so no window near the end of a 40 ns segment could pass.

The cause is vpin. As the tank starts at coarse 0, the floating nodes of the 63 off units are pumped from their operating point up to about 0.3 V, and the followers' gates, which all sit on vpin, take part of that step through their gate capacitance. vpin then falls back through the 2 µA pinning diode over about 100 ns, and the off-cell troughs and the frequency follow it. We held coarse 0 fine 0 from the operating point in the schedule deck with vpin saved (schematic):

| corner | vpin at start | vpin peak | vpin at the end | slow frequency rise |
|---|---|---|---|---|
| tt | 0.335 V | 0.361 V at 8 ns | 0.350 V at 58 ns | 0.4 MHz, 24 to 58 ns |
| slow | 0.329 V | 0.365 V at 16 ns | 0.355 V at 56 ns | 1.8 MHz, 16 to 56 ns |
| fast | 0.333 V | 0.353 V at 5 ns | 0.334 V at 95 ns | 2.3 MHz, 10 to 95 ns |

In the 100 ns run at fast the frequency rose by 0.030 MHz/ns at 50 to 60 ns and by 0.016 MHz/ns at 85 to 95 ns, and 10 ns windows passed the check from 80 ns on. At coarse 59, with four units off, vpin moved by 1 mV (slow), so the low deck does not see it. The gate rail follows vpin through its sink and fell by 30 mV at slow over the same run.

Fix: the high deck now holds coarse 0 fine 0 for 96 ns before its first read. An 84 ns lead passed at slow, but at fast the frequency was still more than 0.1 MHz from its window 78.7 ns into the segment, where 78 ns is allowed (tuning bench, fast, schematic). The lead is the largest part of the bench's cost, about 5 CPU-minutes at each corner. A stiffer vpin (a larger pinning current or a buffered copy for the follower gates) would let the lead come down to the 30 ns that the amplitude needs.

## Start-up at coarse 59

The low deck starts at coarse 59, where the tank starts slowly at slow. With the 1 mA kick the differential amplitude took 20 ns to reach 0.59 V, and the frequency came within 0.1 MHz of its 56 ns value at about 28 ns. A 4 mA kick for 100 ps starts the tank at about 0.36 V, and the frequency then came within 0.1 MHz at about 20 ns (schedule deck held at coarse 59 fine 0, slow, schematic). The tuning bench uses the 4 mA kick. Its restore is still set by a 1.7 MHz overshoot at tt and fast that decays with about 7 ns, which needed 26.2 ns in a 32 ns segment at tt, so that segment is 38 ns long.

## Fine step at fast stops the transient

With the 96 ns lead the high deck stopped at fast on "Timestep too small" at `xfine.ctrl0`, 95 ps after the step from fine 0 to 255 at 96 ns (tuning bench, fast, schematic). The same step at 20 ns and at 84 ns ran through at fast. Stepping the eight bits one at a time, 100 ps apart and lowest first, did not help: the run stopped at 96.10 ns on the same node, with bit 0 switching alone. The failure is therefore tied to the moment of the edge on the f0 driver, not to the eight drivers switching together. It is not mended yet, and the bench still steps all eight bits on one edge.
