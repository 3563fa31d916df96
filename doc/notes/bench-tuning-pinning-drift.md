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

With the 96 ns lead the high deck stopped at fast on "Timestep too small" at `xfine.ctrl0`, 95 ps after the step from fine 0 to 255 at 96 ns (tuning bench, fast, schematic). The same step at 20 ns and at 84 ns ran through at fast. Stepping the eight bits one at a time, 100 ps apart and lowest first, did not help: the run stopped at 96.10 ns on the same node, with bit 0 switching alone. The failure is therefore tied to the moment of the edge on the f0 driver, not to the eight drivers switching together. The high deck now starts at coarse 0 fine 255 from its own operating point and reads fine 0 last, after a step from coarse 4 fine 255 (see below), so no deck steps the fine code up at coarse 0. The one remaining fine step up is at coarse 63 in the low deck, which ran through at every corner.

## Leads on the stiff pinning node

With the pinning diode at 16 µA, the lead at coarse 0 is no longer set by vpin alone. We held coarse 0 fine 255 from the operating point for 60 ns, then coarse 3 fine 255 for 20 ns, coarse 4 fine 255 for 30 ns and coarse 0 fine 0 for 24 ns (schedule deck, 4 mA kick, schematic):

| figure | tt | slow | fast |
|---|---|---|---|
| restore at coarse 0 fine 255, 54 ns allowed | 51.9 ns | 52.0 ns | 49.0 ns |
| frequency 20 ns after the kick, from the read | -0.11 MHz | -2.03 MHz | -0.23 MHz |
| restore at coarse 3 fine 255, 14 ns allowed | not settled | 9.5 ns | not settled |
| restore at coarse 4 fine 255 | 17.2 ns | 13.5 ns | 15.2 ns |
| restore at coarse 0 fine 0, after the step from coarse 4 fine 255 | 16.6 ns | 16.3 ns | 17.8 ns |
| CPU minutes for 134 ns | 6.83 | 7.21 | 6.16 |

At slow the frequency still rises monotonically towards its read over 55 ns, and at tt and fast it overshoots by 0.2 to 0.3 MHz at 30 to 40 ns and falls back by 58 ns. After the step to coarse 3, tt and fast show a tail of 0.3 to 0.4 MHz, 6 to 10 ns after the step, that comes within 0.1 MHz of the read only 15.3 ns after it, too late for a 20 ns segment. The same tail follows the other steps, so their segments now allow about 20 ns for the restore.

A first schedule held coarse 0 fine 255 for 66 ns and gave the later segments 26, 30 and 26 ns, with the low deck at 40, 26, 26 and 16 ns. It passed at tt, but with little room (tuning bench, tt, schematic):

| segment | restore | allowed |
|---|---|---|
| coarse 0 fine 255, 66 ns | 57.5 ns | 60 ns |
| coarse 3 fine 255, 26 ns | 19.7 ns | 20 ns |
| coarse 0 fine 0, 26 ns | 19.0 ns | 20 ns |
| coarse 59 fine 0, 40 ns | 32.6 ns | 34 ns |
| coarse 63 fine 0, 26 ns | 18.0 ns | 20 ns |

These restores grow with the segment, because the frequency is still drifting by about 0.02 MHz/ns at the window, close to what a 0.1 MHz tolerance over the hold and window can pass. The high deck now holds coarse 0 fine 255 for 70 ns, then coarse 3 fine 255 for 32 ns, coarse 4 fine 255 for 30 ns and coarse 0 fine 0 for 30 ns (162 ns, as before). The low deck holds 44, 26, 28 and 16 ns (114 ns). The stiff vpin has therefore not shortened the bench, since the drift left after the kick and after each step is now set by the amplitude and the off cells' floating nodes, not by vpin.

With these lengths every read settled at every corner (tuning bench, schematic):

| segment | allowed | tt | slow | fast |
|---|---|---|---|---|
| coarse 0 fine 255, 70 ns | 64 ns | 61.3 ns | 59.2 ns | 58.9 ns |
| coarse 3 fine 255, 32 ns | 26 ns | 24.0 ns | 8.3 ns | 23.3 ns |
| coarse 4 fine 255, 30 ns | 24 ns | 7.9 ns | 13.8 ns | 15.0 ns |
| coarse 0 fine 0, 30 ns | 24 ns | 20.4 ns | 21.1 ns | 21.6 ns |
| coarse 59 fine 0, 44 ns | 38 ns | 35.5 ns | 22.5 ns | 35.1 ns |
| coarse 60 fine 0, 26 ns | 20 ns | 15.9 ns | 16.2 ns | 7.1 ns |
| coarse 63 fine 0, 28 ns | 22 ns | 19.7 ns | 16.6 ns | 12.6 ns |
| coarse 63 fine 255, 16 ns | 10 ns | 2.2 ns | 6.7 ns | 2.8 ns |

The fast corner ran the high deck through without a time step failure.
