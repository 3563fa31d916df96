# bbpd: sense amplifier threshold and aperture

The first cut compared the buffered divider with a mid-supply level taken from a shorted inverter (about 0.5 V at tt). With the reference input of the pair at that gate voltage the input devices sat close to their own threshold, so the StrongARM drew almost no current until the divider edge arrived. In a delay sweep at tt the decision stayed "early" for every divider delay from +10 ps to +90 ps.

The fix was to move the comparison level to one PMOS threshold below vdd (a wide PMOS diode over a 20 µm long NMOS sink, 0.79 V at tt) and to widen the tail to 8 µm. The flip point then sat about 15 ps after the reference edge, which is the sense amplifier's aperture: the divider input keeps integrating until the latch regenerates. We centre it with a 45 fF gate load (XMK) on the sample net. The sample net also carries copies of every gate on the clock net, so the two input buffers see the same load and the trim is the only deliberate skew.

Note that the trim is an absolute delay sized at tt. At the other corners the aperture and the buffer delay scale differently, so the flip point moves to −5.5 ps at slow and −3.8 ps at fast. The loop sees this as a static phase offset only.
