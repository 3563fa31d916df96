# Divider edge shape and time-step sampling

The divided output was first `0.5·(1 + tanh(g·sin 2πφ))` with g set for 40 ps. Its phase was exact, but the rising crossings of `div` interpolated between time points wandered by up to about 15 fs with the step position, and `model_open_loop.sp` showed 0.029 ps of period spread at the 4.2 ps step (limit 0.02 ps). Near mid-supply the tanh edge has a cubic term that linear interpolation misses.

The output is now a sine clipped to the supply, `clip(0.5 + s·sin 2πφ)`, with s set for the same 10 to 90 % time. Within the edge the sine is linear to a few ppm, so the period spread at the 4.2 ps step fell to 4e-6 ps and the measured rise time is 40.00 ps. At the clipping corners Newton accepts a linearized value within its tolerance, so the top of `div` can read up to about 0.4 mV above vdd. At the 133 ps and 33 ps steps the edge spans less than two points and only the phase node gives exact crossings.
