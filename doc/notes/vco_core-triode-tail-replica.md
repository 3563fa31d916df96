# Tail current grew with the swing

The first tail fed from the iref mirror used the replica of the earlier core, a copy of the pair with its gate at vdd stacked on one tail unit. In the wake testbench at tt (coarse 25, tail code 4, schematic) the tail settled at 15.4 mA against 12.4 mA for 148 units at 84 µA, after an overshoot to 20 mA about 6 ns after the wake edge, and the swing was 0.80 V a side.

The tail units run in triode, so their current follows the tail node. The tail node rises with the swing, because the conducting device of the pair has its gate near vdd + A for part of each cycle. The replica kept its unit at the tail voltage of a tank at rest, so the line held a gate voltage that gives the replica current at a lower drain voltage, and every unit in the tail carried more. A larger swing raised the tail node further, so the swing fed its own current and settled slowly.

The copy is now a scaled pair, 1/142 of xm1 and xm2, with its gates on outn and outp like theirs and a filter capacitor scaled from xctail by the same ratio. Its source follows the tail node over the cycle, so the unit under it sees the same drain voltage as the tail. With this and the pgate fix (see the note on pgate on wake) the same deck at tail code 0 settled at 9.26 mA, 10% above 100 units at 84 µA, within about 20 ns of the wake edge.
