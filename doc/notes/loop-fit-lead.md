# A longer fit deck lead locks the fast corner but is not kept

The loop bench's fit deck starts the tank from a kick at its operating point and toggled its first change 20 ns later. At fast and slow the tank is then still in its start-up drift, and the drift bends, so the interleaved reads no longer take it out and the fit fails its residual check (10% of the smallest step). The first changes are the fine LSB bits, whose steps are about 0.14 MHz, so a bend of 15 kHz is enough to fail.

| run (loop bench by hand, schematic) | lead | residual | smallest step | result |
|---|---|---|---|---|
| fast, coarse 43, fine 105 | 20 ns | 13.9 kHz at bit 0 | 113 kHz | fails |
| fast, same codes | 50 ns | 10.4 kHz at bit 0 | 113 kHz | passes, and the loop locks (wander 0.31 ps, no bad cycle, 7.6% from the model) |
| tt, coarse 25, fine 133 | 20 ns | 7.1 kHz | 121 kHz | passes, and the loop locks (wander 0.60 ps, no bad cycle, 3.9% from the model) |
| tt, same codes | 50 ns | 11.3 kHz | 117 kHz | passes, and the loop locks (wander 0.36 ps, no bad cycle, 3.2% from the model) |
| slow, coarse 11, fine 129 | 20 ns | 47.6 kHz at bit 0 | 103 kHz | fails |
| slow, same codes | 50 ns (fit deck alone) | 22.7 kHz at bit 0 | 100 kHz | fails |

A 50 ns lead would lock the fast corner, but it takes the typical corner's residual from 7.1 to 11.3 kHz, within 4% of its limit, probably because the drift at tt slows between 50 and 110 ns (see the 120 ns drift run in the note on the fit split), while an off cell's floating node is still falling. It would also add about 1.3 CPU-minutes to the bench at each corner. The lead stays at 20 ns, and the fast corner stays open. At slow the references still move by 30 to 140 kHz from one read to the next in no smooth way, and the two low-gear halves, which are the same cell, read 0.100 and 0.115 MHz. A longer lead does not cure that. The fit needs a start from the oscillating state (the floating nodes, the gate rail and the pinning node at their settled levels) rather than from the operating point, and the slow corner stays open until it has one.
