# model: the noisy reference as a PWL source cost 16 CPU-minutes

The first chained run carried the reference's time error on the edges of a PWL source, four points a reference cycle over 214 µs (about 128,000 points), with the detector's view of it on a second PWL. The run took 16 CPU-minutes at tt against about 2.4 for the same run without the noise. A PWL source searches its points from the start at every load, so the cost grows with the square of the record.

We now drive the reference from a pulse source and carry the time error to the model's detector alone, on refph through an XSPICE file source, which reads its table in order. The chained run at tt then took 2.4 CPU-minutes (145 s, run by hand with the tt records of the model bench at 05e1190, hysteresis 0.5 ps). The logic and the retiming flop now see the ideal edges, so the proportional step moves early or late by the reference's own time error (0.4 ps rms over the record). A 0.22 MHz step displaced by 0.4 ps costs about 2e-5 ps of phase.

The jitter and the bandwidth of the two versions agreed within their scatter (0.288 and 0.285 ps; the bandwidth estimate was then still taken over 2048-sample segments, which scatter by several MHz).
