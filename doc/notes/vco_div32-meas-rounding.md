# meas rounds crossing times

The first open-loop deck found the phase crossings with `meas tran ... when`. It reported exactly 1.000 ps of period spread and -0.135 ppm of frequency error at all three steps, because `meas` returns its result rounded to about seven significant digits (1 ps at 2 µs).

The deck now interpolates the crossings itself from the raw vectors, counting the points below the target with `mean(phase lt k)` and interpolating between the two bracketing points. The phase is piecewise linear in time, so this is exact, and the spread fell to 1e-8 to 1e-6 ps.
