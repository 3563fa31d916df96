# Loop outputs are 0 V at the operating point

The dac_bridge outputs of the co-simulated logic are 0 V in the operating point and during the first picosecond of the transient, because Icarus has not yet evaluated anything. The fine, coarse, tail and gear lines then move to their presets with the 30 ps bridge edge, so in `acquisition.sp` the fine code read 0 at t = 0 and 128 at 32 ps.

A transistor deck therefore starts from an operating point with every bank line low and the tail code at 0. A deck should keep `rst_n` low while the oscillator starts, since the outputs show the presets during reset, and judge nothing in the first nanoseconds.
