# Relock on a curved drift

The logic bench at tt (model) runs the 40 °C wakes at both ends of the temperature range on two drift curves besides the straight slope. One is the curve measured on the schematic at the START codes (design note "Oscillator drift from −40 to 140 °C at tt"). The other is an assumed curve with the first schematic's shape (design review, R23) and the measured mean slope from 25 to 65 °C. On the assumed curve, warming from −40 to 0 °C moves +4.9 MHz and cooling from 125 to 85 °C +49.6 MHz, where the straight line through the trims at −40 and 125 °C predicts −22.4 and +22.4 MHz. On the measured curve the same wakes move −31.3 and +32.3 MHz against a straight-line prediction of −27.7 and +27.7 MHz.

## Results

Figures from `python3 bench/logic.py` on commit 7de811d (model, tables from the schematic records of commit 9e92597):

| case | measured curve (µs) | assumed curve (µs) |
|---|---|---|
| first wake at a new temperature, −40 to 0 °C, 147/150/153 MHz | 1.81 / 1.71 / 1.46 | 4.42 / 5.21 / 5.31 |
| first wake at a new temperature, 125 to 85 °C, 147/150/153 MHz | 2.09 / 1.71 / 1.42 | 5.90 / 4.27 / 4.50 |
| table learned, 0 to −40 °C and −40 to 0 °C, 150 MHz | 1.92 / 1.44 | 1.25 / 1.28 |
| table learned, 85 to 125 °C and 125 to 85 °C, 150 MHz | 1.71 / 1.63 | 1.65 / 1.28 |

The first wakes on the assumed curve miss because the prediction is about 28 MHz off. That is more than three times the acquisition unit's half-step, so the loop slips cycles, and the integral gains only on the difference between the slip's two halves. They stay in the bench as listed misses. The drift at slow and fast is not measured over the range, so that shape is still possible there.

On the measured curve the first wake from 125 to 85 °C at 147 MHz misses at 2.09 µs, at the worst restart phase (−0.5 of a cycle). The straight line predicts about 5 MHz short, the fine code lands at 35 after the shift, and the loop reaches fine 0 in ACQUIRE and takes a coarse step there. It is a listed miss.

## Changes kept

- The wake's shift is clamped to two fine ranges instead of one. On the assumed curve 40 °C at the hot end is about 350 LSB, and the two learned wakes there took 2.39 and 2.24 µs with the shift clamped at 255. They now take 1.65 and 1.28 µs. The carry takes one coarse step a cycle, so two fine ranges need up to eight cycles, about the length of WAKE, whose release waits for the carry.
- The bench writes the window margin at power-up as test would, from the model's drift. With the reset margin of 16 LSB, the measured curve sent the first wakes at 153 MHz to 0 °C and at 147 MHz to 85 °C to ERROR after 1.11 and 1.29 µs, because the curve leaves the trims' straight line by up to 7.4 MHz (64 of the bank's smallest LSB). The margin must cover that departure, which also widens the blind zone of the range check by as much.

## Tried and not kept

- A step of four times the acquisition step whenever a run of more than 8 equal decisions was under way, to pull in a large prediction error faster. Every cold lock ended in SEARCH after its 4096 decisions and the wakes timed out in ACQUIRE, because the boosted integral overshot by more than the proportional half-step within one run.
- Carrying the wake's shift into the coarse code also when the fine code would end within 64 LSB of either end, and the step lands it inside that margin. The 125 to 85 °C wake at 147 MHz then relocked in 1.96 µs, but the −40 to 0 °C wakes at 147 and 150 MHz took 2.18 and 2.13 µs (1.81 and 1.71 µs before), so the worst on the measured curve rose from 2.09 to 2.18 µs.
- Holding the integral on entering MIDDLE from ACQUIRE until the first reversal or 8 cycles, as after a wake. The first two MIDDLE windows of a wake still failed the run bound, and the worst relock stayed at 2.15 µs with the carry above.

Relock times move by about one 32-decision window (0.21 µs) with the restart phase, so a first wake whose prediction is 5 MHz or more off lands near 2 µs. A better first prediction needs the curve's shape, which the trims at two temperatures cannot give.
