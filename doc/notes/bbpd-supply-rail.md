# bbpd: latch stack node and supply, not mended

The kit's nor2 has a node between its two series PMOS that floats while both inputs are high. In the SR latch a rising input kicked it to 1.51 V at the fast corner (1.50 V in the design review's run), and the latch output dipped to −0.215 V (stress bench, fast, schematic). The detector's other kit cells cross the rails as well, the delay cell's inner node by 0.18 V and the flop's by about 0.2 V.

## Attempts

- The whole detector on the clock rail. The kit cells' overshoot then stayed within the limit (1.261 V at most, on the reference buffer, whose gate sees the pin's 1.26 V). But at tt the detector said "early" at every delay of its ±10 ps bisection, so the flip point had moved by more than 10 ps (detector testbench with the rail, tt, schematic). The aperture trim is an absolute delay sized on vdd, and the loop bench's threshold deck instantiates the detector on vdd, so a detector on the rail would no longer match it. Not kept.
- The latch gates drawn from kit devices at the kit cell's sizes, with 4 fF on the stack node. On vdd the latch's worst device fell from 1.51 to 1.42 V (stress bench, fast), but the hysteresis moved from −0.86 to −1.17 ps and the offset from −0.23 to −0.16 ps (detector testbench, tt). Not kept.
- The same with the kit cell's junction areas and 2 fF. The hysteresis was still −1.02 ps (detector testbench, tt). Not kept.

The detector is unchanged. The remedy we see is the rail with the aperture trim re-centred on it, which needs the threshold deck of the loop bench to run the detector from the same rail.

The detector testbench on the unchanged detector gives −0.23 ps of offset and −0.86 ps of hysteresis at tt, and −5.55 and −1.02 ps at slow. At slow two of its measures of the latch's settling time (`tdec`) find no crossing, so the deck ends in error and its retime margin at slow (237 ps as printed) is not established. This was not looked into further.
