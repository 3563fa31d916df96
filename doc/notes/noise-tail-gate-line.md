# Noise: the tail-gate line sets the free oscillator's phase noise

The tail-gate line is the largest source of the free-running oscillator at slow. Its voltage noise through its frequency gain gives −102.3 dBc/Hz at 1 MHz, against −115.7 dBc/Hz for the tank's own devices and −124.2 dBc/Hz for vpin (bench noise at slow, commit f191faf, schematic). Inside the loop it is the largest oscillator term, 0.169 ps of the 0.254 ps sum.

| offset | line noise (nV/√Hz) |
|---|---|
| 1 kHz | 1515 |
| 10 kHz | 481 |
| 100 kHz | 159 |
| 1 MHz | 67.7 |
| 10 MHz | 48.1 |
| 100 MHz | 15.5 |

The noise is the mean of `.noise` of the line's voltage at four bias points of the running cycle. It falls as 1/√f below about 1 MHz and is near 50 nV/√Hz above. The line's gain is −0.160 MHz/mV, because at slow the tail units run in deep triode and their current follows the gate almost in proportion. The line is a single-stage follower of the replica node ib, and nothing filters ib's noise below the line's own pole near a gigahertz.

A low-pass filter on the line (a kit resistor ahead of the leg switches with a capacitor behind it) would take its noise off the tank, but the tail code must still settle within about 10 ns after a code change, which bounds the pole. The devices that dominate the line's noise have not been read out of `.noise` yet, and no fix was tried here. The loop suppresses the term enough that the budget still sits well inside the specification's jitter limit, so this note records it for the oscillator core and the noisy model run, which must carry the line as a source of its own or through the free oscillator's fitted white FM and flicker corner.
