# Fine and proportional banks: parallel copies as fingers, not kept

Each fine bit is 2^n copies of its cell (7 LSB cells and 31 eight-LSB cells), and each acquisition half is four copies of its quarter. A tank deck spends most of its time evaluating these NQS varactors, so we tried to make each bit one cell whose varactor pair carries the count in its own width and finger number, with the same width per finger (for example bit 7 as one `sg13_lv_nmos` of w=6.72u, ng=16 a side instead of 16 of w=0.42u, ng=1). The gate nodes of the copies are one node by symmetry. The MIM capacitors and rhigh resistors stayed one instance a copy, because one larger device would lose their perimeter terms, which are part of the step. No instance carried `m`.

## Result

The fingered varactor is not the same device in the kit. Its RF model card (`sg13g2_lv_nmos_psp_rf`, selected by `rfmode=1`) scales with the finger number as a layout would:

- the outer fringe capacitance `cfrw` is divided by `ng`, so a many-finger device keeps about one device's fringe instead of one a finger;
- the charge model's length offset `dlq` carries an extra 40 nm only for `ng` below 3, so from four fingers on the channel charge is computed for a different length.

A single varactor of the eight-LSB size at 4.8 GHz, gate at 0.6 V (AC alone, tt, schematic):

| device | control at 0 V | control at 1.2 V |
|---|---|---|
| two copies of w=0.42u, ng=1 | 10.826 fF | 2.516 fF |
| one device of w=0.84u, ng=2 | 10.743 fF | 2.371 fF |
| sixteen copies of w=0.42u, ng=1 | 86.61 fF | 20.12 fF |
| one device of w=6.72u, ng=16 | 77.11 fF | 12.29 fF |
| one device of w=6.72u, ng=1 | 43.20 fF | 9.72 fF |

A single wide finger is further off still, because the narrow-width terms are taken at the finger's width.

Both banks alone at their operating point (tank nodes at vdd, driven in antiphase at 4.8 GHz, every fine code and every proportional state, tt, schematic) gave the following differential capacitance against the copies:

| figure | copies | fingered cells |
|---|---|---|
| fine code 0 | 50.907 fF | 49.510 fF |
| fine code 255 | 33.979 fF | 31.656 fF |
| worst fine code (210) | | 2.43 fF below the copies |
| bit 2 step (four LSB cells) | 288.9 aF | 185.9 aF |
| bit 6 step | 4238 aF | 4456 aF |
| bit 7 step | 8476 aF | 9273 aF |
| proportional bank, all lines low | 12.451 fF | 12.174 fF |
| acquisition half step | 1.880 fF | 1.882 fF |

The fine bank's binary weights are broken (bit 2 at 0.64 of its weight, bit 7 at 1.09), which the design cannot take. We wanted a match within 1 aF a code (1.5 % of the 66 aF LSB).

## CPU

A 20 ns tank deck at tt (coarse 25, fine 133, tail code 4, parked proportional lines, `tank.scheduled_run`, schematic, on 05e1190 with the cells in a working copy), run one after another on a shared machine:

| netlist | equations | CPU seconds | frequency |
|---|---|---|---|
| copies, as committed | 6977 | 85.0 | 4.80065 GHz |
| fingered cells | 3809 | 61.0 | 4.80547 GHz |
| copies with their gate nodes joined | 6905 | 91.6 | 4.80065 GHz |

Joining the gate nodes while keeping one varactor a copy is exact, but it removes only 72 equations and saves no time, since the cost is the varactors' own evaluation. The fingered cells would save about 28 % of the deck, but they move the frequency by 4.8 MHz at these codes.

## Decision

The banks stay written out as copies. The count can be carried exactly only by the device multiplier, which the kit's `sg13_lv_nmos` takes as its own `m` and which no cell of this design may use. Merging the copies would instead need new fingered cells sized for the same steps, and every bank figure would then have to be measured again.
