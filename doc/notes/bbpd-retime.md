# bbpd: retiming clock raced the SR latch

The first retiming clock was the reference buffer output through four `sg13g2_inv_1`, about 190 ps after the reference pin at tt. The sense amplifier and SR latch settled about 260 ps after the reference edge on a 20 ps input, so the flop captured the latch before it had changed and `up` carried the previous cycle's decision.

The delay chain is now two inverters and one `sg13g2_dlygate4sd3_1`, which puts the flop clock about 460 ps after the reference edge. The testbench prints the smallest gap between the SR latch settling and the flop clock (`retime_margin_ps`) for the six fixed delays, including ±0.5 ps, where regeneration is slowest.
