# Relock on a curved drift

The mended oscillator's drift is measured only over 40 °C at each corner. The logic bench at tt (model) runs the wakes at both ends of the temperature range again on an assumed curve with the first schematic's shape (design review, R23) and the measured mean slope from 25 to 65 °C. On it, warming from −40 to 0 °C moves +4.9 MHz and cooling from 125 to 85 °C moves +49.6 MHz, where the straight line through the trims at −40 and 125 °C predicts −22.4 and +22.4 MHz.

| case | relock (µs) |
|---|---|
| first wake at a new temperature, −40 to 0 °C, 147/150/153 MHz | 5.55 / 4.71 / 3.80 |
| first wake at a new temperature, 125 to 85 °C, 147/150/153 MHz | 5.90 / 5.40 / 3.99 |
| table learned, 0 to −40 °C and −40 to 0 °C, 150 MHz | 1.51 / 1.45 |
| table learned, 85 to 125 °C and 125 to 85 °C, 150 MHz | 2.39 / 2.24 |

The first wakes miss because the prediction is about 28 MHz off, which acquisition pulls in through several swings, as R30 expects. Once both temperatures have locked, the cold end relocks within the limit. At the hot end the learned prediction is exact, but the curve moves about 350 fine LSB over 40 °C and the shift is clamped to one fine range (255), so about 13 MHz is left to acquisition. These cases stay in the bench as misses. The curve is an assumption, and a steadier oscillator, or a clamp of more than one fine range, would be needed to meet them.
