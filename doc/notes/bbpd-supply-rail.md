# bbpd: latch stack node, and why the detector stays on vdd

The kit's nor2 has a node between its two series PMOS that floats while both inputs are high. In the SR latch a rising input kicked it to 1.51 V at the fast corner (1.50 V in the design review's run), and the latch output dipped to −0.215 V (stress bench, fast, schematic). The latch gates are now drawn from kit devices with the kit cell's sizes and 4 fF on that node.

We also ran the whole detector from the clock rail. The kit cells' overshoot then stayed within the limit (1.261 V at most, on the reference buffer, whose gate sees the pin's 1.26 V), but at tt the detector said "early" at every delay of its ±10 ps bisection, so the flip point had moved by more than 10 ps (detector testbench with the rail, tt, schematic). The aperture trim is an absolute delay sized on vdd, and the loop bench's threshold deck instantiates the detector on vdd, so a detector on the rail would no longer match it. The detector is back on vdd until the trim is re-centred on the rail and the threshold deck follows. On vdd its kit cells still cross the rails at the fast corner.
