# model: the low-gear bandwidth is above 15 MHz at tt and slow

The chained model run reads the transfer from the detector's view of the reference (the reference profile plus the detector's input noise) to the output phase over 105 µs of low gear. At tt it falls through −3 dB at 15.17 MHz with 1.9 dB of peaking, and at slow at 17.71 MHz with 5.4 dB of peaking, against the specification's 15 MHz. The runs were made by hand on the decks of the tt model bench at f4b8a04 and of the slow one at 8f2ec9f, with the model runs of 96a8228 and 62d79c3.

The bench measured a low-gear half of 0.100 MHz at tt and 0.129 MHz at slow, and a detector hysteresis of 0.86 and 1.02 ps. Slow has both the larger step and the larger hysteresis, and its peaking follows. R45 expected the largest step at fast, which was not run, so the fast figure is still open. The low-gear unit of the banks' revision (about 30 % smaller) was not yet in these runs.

The estimate takes Hann segments of 512 samples (293 kHz bins, about 60 averages). With 2048-sample segments the same tt record read 20.1 MHz, because single bins near 20 MHz scattered above −3 dB, and 256 and 1024 samples gave 14.4 and 14.8 MHz. We kept 512 as the shortest segment whose bins still resolve the peaking.
