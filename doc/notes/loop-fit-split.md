# Fit deck split in two was not kept

The fit deck is the longest tank deck on the loop bench's model path (about 155 ns), so we tried to halve its wall time by running its twelve changes as two decks side by side, each with its own 20 ns lead. All runs are the loop bench's fit at coarse 25 and fine 133 (tt) or coarse 43 and fine 105 (fast), schematic, with the varactor lines slowed by their RC.

| split | tt | fast |
|---|---|---|
| bits 0 to 5 and the low-gear halves, then bits 6 and 7 and the acquisition halves | residual 23.4 kHz, fails (bit 6 and bit 7 first in their deck) | not run |
| bits 0 to 6, then the four halves and bit 7, large changes last in each | passes, 9.9 kHz against 12.4 kHz, but the low-gear halves read 0.133 and 0.126 MHz | residual 13.9 kHz, fails; halves read 0.159 and 0.124 MHz |
| the same decks with the large changes first | residual 27.9 kHz, fails | residual 31.4 kHz, fails |

The two low-gear halves are the same cell, so their reads should agree to about 1%. In a split deck they sit in the first 15 ns after the lead, where the tank still drifts fast, and the interleaved reads do not take that drift out. The residual check does not catch it at fast, because there the drift is bumpy rather than curved.

A tank deck at tt held at coarse 25 and fine 133 for 120 ns (schematic) shows where the drift comes from. The frequency falls 0.76 MHz between 10 and 20 ns and then about 10 kHz/ns until 70 ns, while the amplitude drops by 2%. The pinning node, the follower supply and the gate rail settle within about 40 ns, and an off cell's floating node keeps falling by a few millivolts until about 100 ns. At slow the single deck's references rise by 1.8 MHz over the first 40 ns and then flatten, which is why its fit fails (residual 47.6 kHz against 10.3 kHz, from bits 0 and 1, the first two changes).

The single deck is kept. The fit needs a start from the settled floating nodes rather than from the operating point, which is open under the lock row for slow.
