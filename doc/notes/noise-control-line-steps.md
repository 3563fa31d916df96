# Noise: control-line and code steps

Each control line's frequency gain, the fine LSB and the low-gear proportional half are read in the kick deck after the last kick has settled. Each change is held for one segment between two segments of the operating state, and the frequency is read from a straight line through the zero crossings in the last nanosecond of every segment. The change's step is its segment's frequency against the mean of its two neighbours, which cancels a linear drift. A line is changed by a current step into its node (5 to 10 mV at slow), and its gain is the frequency step over the line's own step in the same windows. The code changes are fine bit 2 (four minimum cells) and the low half pla.

Bench noise at slow, commit 713bf5b, schematic:

| change | settle before the window | step | gain |
|---|---|---|---|
| fine bit 2 | 1.5 ns | −0.505 MHz, so an LSB of 126 kHz | |
| low-gear half pla | 1.5 ns | −0.208 MHz | |
| tail-gate line, +7.4 mV | 1 ns | −1.19 MHz | −0.161 MHz/mV |
| fine bank vbias, +6.8 mV | 1 ns | −0.05 MHz | −0.0076 MHz/mV |
| proportional bank vbias, +9.7 mV | 1 ns | −0.01 MHz | −0.0013 MHz/mV |
| vpin, +8.2 mV | 4 ns | −0.53 MHz | −0.065 MHz/mV |

These steps settle slowly at slow. The operating segments between the changes read 4805.07, 4805.26, 4805.16, 4805.42, 4805.10, 4805.08 and 4804.90 MHz in turn, so a segment after a change still held 0.1 to 0.26 MHz of its transient. The loop bench's transistor run corrects 0.156 ps a cycle at slow, which is a half of about 112 kHz against the 208 kHz read here. The fit deck of the loop bench waits 8 ns after bit 2 and 4 ns after a half for the same reason, and still fails its drift check at slow. Longer settling in this deck would cost about 4 s of CPU a nanosecond, so the budget uses the reads as they are and says so. A noisy model run that has its own measured steps should set `prop_half_hz` and pass `lsb_hz` before it prints the budget.

vpin relaxes over about 5 ns after its step, and the coarse bank's floating nodes follow it over about 16 ns. Its gain is the one seen 4 to 5 ns after the step, against the design figure of −0.13 MHz/mV that includes the floating nodes.

Two other layouts were tried and not kept. Current pulses on every line and code line, with the phase fitted to each line's integrated deviation (60c7c74 and 528b99a), gave vpin's gain with the wrong sign once (+0.015 MHz/mV) and read the half at 162 and 820 kHz, because vpin's slow relaxation and the code changes' own transients traded with the drift polynomial. Held steps between the kicks (53e617a) read the half at 377 kHz.
