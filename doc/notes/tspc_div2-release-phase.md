# tspc_div2: the first edge after the release depends on the release's phase

The first div32 edge after the dividers' release lands at a time that depends on where the release falls within the 2.4 GHz clock period. We released the chain at eight phases one eighth of a 2.4 GHz period apart and compared the first div32 edge with the third, two periods later and in the same div64 state (`release_phase_tb.sp`, slow, schematic).

| release phase (eighths of a 2.4 GHz period) | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| rail on bf1605b, first edge late by (ps) | −0.4 | 0.7 | 3.9 | 9.6 | 18.8 | 28.9 | 134.9 | −10.0 |
| rail with the lower drop resistor, late by (ps) | 0.9 | 2.1 | 5.5 | 11.5 | 21.4 | 32.3 | 127.3 | −11.5 |

Over most of the period the first edge is late by up to about 30 ps, and near phase 6 the first stage takes some 130 ps longer to resolve its first cycle. The curve belongs to the chain's reset release, since the clock rail moves it by only 1.5 to 3 ps. The logic releases the dividers at a phase it does not know, and the first divided edge is the one that the preset state aims at the reference, so this spread reaches the relock. It has not been traced further. A release retimed to a fixed phase of the divided clock, or a preset that tolerates a late first edge, would remove it.

The single-phase figures for the first edge in the design note "clock_rail: the rail stepped at the dividers' release" fall on one point of this curve each.
