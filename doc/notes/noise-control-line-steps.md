# Noise: control-line and code steps

Each control line's frequency gain, the fine LSB and the low-gear proportional half are read in the kick deck after the last kick has settled. Each change is held for one segment between two segments of the operating state, and the frequency is read from a straight line through the zero crossings in the last nanosecond of every segment. The change's step is its segment's frequency against the mean of its two neighbours, which cancels a linear drift. A line is changed by a current step into its node (7 to 10 mV at slow), and its gain is the frequency step over the line's own step in the same windows. The code changes are fine bit 2 (four minimum cells) and the low half pla.

Bench noise at slow, commit f191faf, schematic:

| change | settle before the window | step | gain |
|---|---|---|---|
| fine bit 2 | 4 ns | −0.452 MHz, so an LSB of 113 kHz | |
| low-gear half pla | 4 ns | −0.111 MHz | |
| tail-gate line, +7.4 mV | 1 ns | −1.18 MHz | −0.160 MHz/mV |
| fine bank vbias, +6.8 mV | 1 ns | −0.065 MHz | −0.0095 MHz/mV |
| proportional bank vbias, +9.7 mV | 1 ns | −0.025 MHz | −0.0026 MHz/mV |
| vpin, +6.9 mV | 3 ns | −0.44 MHz | −0.063 MHz/mV |

The operating segments read 4805.07, 4805.11, 4805.11, 4805.42, 4805.10, 4805.09 and 4804.85 MHz in turn. The half's step is 0.154 ps a cycle, against 0.156 ps a cycle corrected by the loop bench's transistor run at slow.

A code change moves the frequency through its varactors' gate resistors over 1 to 2.6 ns at slow, and on its restore the frequency overshoots by about half the step before it settles. With 1.5 ns of settling (commit 713bf5b) the operating segments after the code changes still held 0.1 to 0.19 MHz of that overshoot, and the half read 208 kHz and the LSB 126 kHz, so both changes and the segments after them now wait 4 ns. The tail-gate line still leaves 0.31 MHz in the segment after it, from the amplitude's recovery, so its gain is uncertain by about 15%. vpin relaxes over about 5 ns after its step and the coarse bank's floating nodes follow it over about 16 ns, so its gain is the one seen 3 to 4 ns after the step, against the design figure of −0.13 MHz/mV that includes the floating nodes.

Two other layouts were tried and not kept. Current pulses on every line and code line, with the phase fitted to each line's integrated deviation (60c7c74 and 528b99a), gave vpin's gain with the wrong sign once (+0.015 MHz/mV) and read the half at 162 and 820 kHz, because vpin's slow relaxation and the code changes' transients traded with the drift polynomial. Held steps fitted together with the kicks (53e617a) read the half at 377 kHz.
