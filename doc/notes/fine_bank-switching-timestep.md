# Fine-bank switching stops the transient at a longer time step

The tank decks run at tmax = T/50 (4.17 ps at 4.8 GHz), and every one of them steps at exactly that limit, so their CPU is proportional to the simulated time over tmax. A larger tmax was tried as a way into the CI budget. It fails on the fine bank, which makes it the same problem as the stop at the fast corner on the pending list, seen at tt.

We ran the scheduled tank deck at tt with coarse code 25 and the fine code stepping 125, 126, 125, 124 after a 30 ns lead, 2 ns windows, trap, KLU and 30 ps control edges (schematic):

| tmax | change | result |
|---|---|---|
| T/50 | none | runs to 42.5 ns, 112 CPU-seconds |
| T/33 | none | time step too small at 35.57 ns, node xfine.ctrl0 (f0 rising) |
| T/25 | none | time step too small at 32.07 ns, node xfine.ctrl1 (f1 rising) |
| T/33 | without KLU, to 37 ns | time step too small at 35.58 ns, xfine.ctrl0 |
| T/33 | 200 ps control edges, to 37 ns | runs |
| T/33 | `rshunt=1e10`, to 37 ns | runs |
| T/33 | `rshunt=1e10`, whole deck | time step too small at 37.40 ns, xfine.ctrl1 |
| T/33 | `rshunt=1e12`, whole deck | time step too small at 35.57 ns, xfine.ctrl0 |
| T/25 | `rshunt=1e10`, whole deck | time step too small at 32.09 ns, vvdd#branch |

The stop always comes on a fine line's driver output, the node that ties the drains and sources of the rfmode=1 varactors, just after that line switches. The solver is not the cause (it stops without KLU too), and a shunt conductance does not cure it. Slower control edges got past the first switch, but were not tried over the whole deck.

The cause is not found, and the fine bank is not changed. The decks keep tmax at T/50, and the CI budget cannot be met by a longer step until the fine bank's switching is understood. A series resistor between each driver and its varactors' tied drain and source, or splitting that node from the driver output, are the next things to try.
