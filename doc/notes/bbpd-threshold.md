# bbpd: sense amplifier threshold and aperture

The first cut compared the buffered divider with a mid-supply level taken from a shorted inverter (about 0.5 V at tt). With the reference input of the pair at that gate voltage the input devices sat close to their own threshold, so the StrongARM drew almost no current until the divider edge arrived. In a delay sweep at tt the decision stayed "early" for every divider delay from +10 ps to +90 ps.

The fix was to move the comparison level to one PMOS threshold below vdd (a wide PMOS diode over a 20 µm long NMOS sink, 0.79 V at tt) and to widen the tail to 8 µm. The flip point then sat about 15 ps after the reference edge, which is the sense amplifier's aperture: the divider input keeps integrating until the latch regenerates. We centre it with a 45 fF gate load (XMK) on the sample net. The sample net also carries copies of every gate on the clock net, so the two input buffers see the same load and the trim is the only deliberate skew.

Note that the trim is an absolute delay sized at tt. At the other corners the aperture and the buffer delay scale differently, so the flip point moves to −5.5 ps at slow and −3.8 ps at fast. The loop sees this as a static phase offset only.

## Threshold with the divider's own edge

The loop bench first found the flip point with the divider input driven by a kit inverter from a pulse source, which gave −3.95 ps at tt. In the first transistor step runs the decisions then changed sign about 20 ps away from that figure: every cycle between −4 and −18 ps read "late". The divider edge in the loop comes from the last TSPC stage, loaded by the div64 stage and its wire, and its shape, not only its mid-level crossing, sets when the sample net passes the comparison level.

The threshold sweep now drives the detector from a tspc_div2 stage with the div64 stage and 5 fF of wire on its output, as in `pll_top`, and the reference through the loop's 100 Ω source. At tt it gives −21.9 ps (sweep deck of the loop bench, schematic), which agrees with the step runs. The sweep spans +10 to −60 ps at 1 ps a cycle, after a three-cycle run that measures the TSPC stage's delay, which moves by about 50 ps across the corners. It gives −40.3 ps at slow and −15.0 ps at fast. Consecutive divider edges alternate by about 1 ps, because the div64 stage loads the divider differently in its two states, and the first edge after the stage leaves reset comes about 11 ps early, so the sweep starts one reference cycle later.
