The varactor testbench runs the banks on a stand-in oscillator (coil_pi, a thick-oxide cross-coupled pair of 192 µm devices, 1 pF on the tail). A first pair of 20 µm devices with a thick-oxide tail mirror did not start: the mirror sat in triode at 0.1 V and gave only 1.4 mA.

With the larger pair and a thin-oxide mirror, a 5 mA tail (4.46 mA measured) gives only 0.27 V single-ended amplitude at tt, which means an effective differential tank resistance near 190 Ω rather than the 330 Ω that the coil Q alone suggests. The varactor steps are large-signal quantities and shrink as the amplitude grows (the fine range is 37.5 MHz at 0.51 V and 36.3 MHz at 0.59 V), so the cells were sized at 0.53 V. The testbench therefore raises the stand-in tail to 7.5 mA (0.5 V) for the frequency runs and to 12 mA for the stress runs.

The steps must be checked again on the real oscillator core at its own amplitude. If the core settles well below 0.5 V, the LSB and the proportional steps will come out larger than measured here.
