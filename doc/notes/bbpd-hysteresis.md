# bbpd: hysteresis towards the previous decision

The testbench finds the flip point twice, once after a cycle that decided "down" and once after a cycle that decided "up". With the NAND SR latch connected straight to the StrongARM outputs the two flip points at tt were 2.8 ps apart, always in favour of repeating the previous decision. The output that has to flip the latch drives a NAND input whose output swings, so it carries extra Miller charge and regenerates more slowly than the output that leaves the latch alone.

One `sg13g2_inv_1` on each output, feeding a NOR latch, cut the gap to 0.9 ps. A second inverter on each side made it 1.25 ps, so the latch load is not the whole cause, and the version with one inverter was kept. The remaining 0.9 ps still turns the −0.5 ps decision after an "up" cycle into "up" at tt. Its cause is open. Candidates are charge left on the tail and internal nodes from the previous evaluation, and the time step, which is 1 ps against a flip point resolved to 0.08 ps.
