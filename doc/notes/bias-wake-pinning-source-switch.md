# vpin after wake: pinning leg switched at its source

The 144 µA pinning leg was switched at its drain, so its drain sat at vdd in standby and fell to vpin at wake. That edge pulled pgate down through the leg's gate and dumped the drain's charge into vpin. We tried switching the leg at its source instead, with its drain tied to vpin, so that only its source moves at wake, by about 0.25 V, and pushes pgate up while the other legs pull it down.

The source switch is a 40 µm PMOS. It drops about 7 mV at 144 µA, which took 3.1 mV off vpin at tt with the leg at 57.6 µm. With the leg widened to 60.8 µm the on-state vpin (operating point with en high and no oscillation, schematic) came back to within 0.5 mV of the drain-switched design at every corner (0.32686, 0.32048 and 0.31546 V against 0.32688, 0.32098 and 0.31504 V at tt, slow and fast).

With the coarse bank's en held high and the tail off at tt, pgate dipped by 11 mV instead of 73 mV, and vpin moved by 3 mV and came back within 0.5 mV after 11.4 ns (18.7 ns before). What was left follows pgate's recovery from the other legs.

The full wake testbench (coarse 25, tail code 2, schematic) then gave:

| figure | tt | slow | fast |
|---|---|---|---|
| tail current within 1% (ns) | 9.95 | 25.8 | no operating point |
| before (ns) | 15.9 | 22.7 | 14.6 |
| vpin excursion (mV) | 65.3 | 82.8 | |
| before (mV) | 88.9 | 109.0 | 74.2 |
| vpin within 0.5 mV (ns) | 16.9 | 35.1 | |
| before (ns) | 16.9 | 33.0 | 14.6 |

The coarse bank's own edge on vpin (design note "vpin after wake: a stiffer pgate did not help") is untouched, so vpin's return did not improve at tt and grew at slow, as did the tail's. At fast, at −40 °C, the operating point did not converge (singular matrix after failed gmin stepping), because the source node floats on picoamps in standby. The change was not kept.
