# The logic needs about ten reference cycles after reset

In the first behavioural step run the offset rose by 0.18 ps a cycle for four cycles, stayed flat for six and only then fell. The fine code was the integer preset until the logic had passed its two reset synchronisers and loaded the presets on a clk_logic edge, about ten reference cycles after rst_n, so the fraction was not dithered at first, while the gear selects rose at once.

Fix: the step runs (+10 ps and −10 ps, on transistors and on the model) preset an integer fine code with a zero fraction, so the code does not move when the logic finishes its reset. The residual drift of under half an LSB is the same in both runs and drops out of their difference. The settling run keeps the fitted fraction, since its first cycles are part of the transient it judges.
