# Fine-bank switching stops the transient at a longer time step or at the fast corner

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

## Cause

The kit's model card for sg13_lv_nmos turns on the PSP non-quasi-static channel with rfmode=1 (`swnqs = rfmode * 5`), along with the gate and substrate resistances. A varactor line driven by a kit buffer moves by the full supply in about 30 ps, faster than the NQS channel charge can follow at the fast corner, and the solver gives up there. We ran the fit deck's prop and fine toggles at fast (ff, 1.26 V, −40 °C) with tmax at T/50 on the scheduled tank deck (schematic):

| change | result |
|---|---|
| none | time step too small at 35.57 ns (vvdd#branch) |
| 1 kΩ in series with each line | time step too small at 31.06 ns (xprop.ctrla) |
| no KLU | time step too small at 25.10 ns (xprop.ctrla) |
| rfmode=0 on every varactor | runs, but the tank sits 21 MHz higher, since the charge model is another |
| 200 ps linear edges from the sources | runs |

A series resistor alone does nothing, because each line holds only a few femtofarads.

## Fix

Each fine and prop line now runs through a kit rppd resistor into a 100 fF cap_cmim to ground, an RC of about 0.2 ns, which is close to the 200 ps edge that ran. The larger lines take smaller resistors so that their own load does not slow them further. The slower edge also kicks the tank less when a code changes, and it delays a prop change by about 0.2 ns, which is 5 fs of phase for a low-gear half. The tank runs 0.4 MHz lower at fast with the RC, from the extra common-mode load on the lines.

With the RC the same deck runs at fast at T/50 and at T/33, and the tt fine-step deck runs at T/25. The decks that feed each other stay at T/50, since the trapezoidal rule's frequency error grows as the square of the step (0.13% at T/50, 0.52% at T/25) and the tuning bench reads absolute frequencies.
