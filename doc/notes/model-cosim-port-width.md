# model: d_cosim hung with a 34-bit output vector

The first wrapper of `pll_control` for the model runs packed 34 output bits (the state, lock, error, spi_miso, amp_en, div_preset, the preset state, both gear selects, the tail, coarse and fine codes). Inside ngspice the run never passed its first 20 ns. A debugger showed the time spent in `step()` of `ivlng.so`, while the same wrapper ran 1.1 µs in Icarus alone in 0.03 s, so the logic itself was not looping.

We took error and spi_miso out of the vector, which left 32 bits, and the same deck then ran 0.3 µs in 0.2 CPU-seconds. ERROR still shows in the state bits. We did not look for the cause inside the d_cosim bridge, so any later wrapper should stay at 32 bits a vector.
