# model: at fast the 147 MHz cold locks end in ERROR and the chained run locks late

The fast model bench (62d79c3, schematic blocks, detector hysteresis 0.39 ps) ran every model run. The noiseless cold locks at 150 and 153 MHz locked in 57.26 to 59.28 µs. Both cold locks at 147 MHz entered ACQUIRE at 51.11 µs and went to ERROR at 52.60 and 52.82 µs. The chained run at 150 MHz, with the reference's and the detector's noise, left MIDDLE for ACQUIRE twice (76.94 and 93.83 µs) and raised the lock flag only at 95.09 µs, after its record had begun, so the bench stopped without its relock, jitter and bandwidth figures.

The ERROR at 147 MHz comes early in ACQUIRE, where the logic's causes are an end code reached, a second search failure or the code window. The code window is the likely one, since the bench writes the 147 MHz trim as the very code that reaches 147 MHz with the reset margin of 16 LSB, but we have not read STATUS in the run to confirm it. The late lock of the chained run looks like the middle gear's failure to settle seen at tt (note on the middle gear and the detector's hysteresis), although the hysteresis at fast is only 0.39 ps. It has not been traced either.
