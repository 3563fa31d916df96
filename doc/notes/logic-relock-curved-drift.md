# Relock on a curved drift

The logic bench at tt (model) runs the 40 °C wakes at both ends of the temperature range on two drift curves besides the straight slope. One is the curve measured on the schematic at the START codes (design note "Oscillator drift from −40 to 140 °C at tt"). The other is an assumed curve with the first schematic's shape (design review, R23) and the measured mean slope from 25 to 65 °C. On the assumed curve, warming from −40 to 0 °C moves +4.9 MHz and cooling from 125 to 85 °C +49.6 MHz, where the straight line through the trims at −40 and 125 °C predicts −22.4 and +22.4 MHz. On the measured curve the same wakes move −31.3 and +32.3 MHz against a straight-line prediction of −27.7 and +27.7 MHz.

## Results

Figures from `python3 bench/logic.py` on commit 30c4e44 (model, tables from the schematic records of commit 9e92597):

| case | measured curve (µs) | assumed curve (µs) |
|---|---|---|
| first wake at a new temperature, −40 to 0 °C, 147/150/153 MHz | 1.86 / 1.75 / 1.54 | 4.30 / 4.91 / 5.08 |
| first wake at a new temperature, 125 to 85 °C, 147/150/153 MHz | 1.71 / 1.56 / 1.28 | 5.81 / 4.32 / 4.29 |
| table learned, 0 to −40 °C and −40 to 0 °C, 150 MHz | 1.59 / 1.32 | 1.32 / 1.35 |
| table learned, 85 to 125 °C and 125 to 85 °C, 150 MHz | 1.51 / 1.28 | 1.33 / 1.35 |

The first wakes on the assumed curve miss because the prediction is about 28 MHz off. That is more than three times the acquisition unit's half-step, so the loop slips cycles, and the integral gains only on the difference between the slip's two halves. They stay in the bench as listed misses. The drift at slow and fast is not measured over the range, so that shape is still possible there.

On the measured curve every wake relocks within 2 µs. The first wakes at a new temperature are the slowest, since the trims' straight line predicts 5 to 8 MHz short of the curve there.

## Changes kept

- The wake's shift is clamped to two fine ranges instead of one. On the assumed curve 40 °C at the hot end is about 350 LSB, and the two learned wakes there took 2.39 and 2.24 µs with the shift clamped at 255. They took 1.65 and 1.28 µs with the wider clamp alone. The carry takes one coarse step a cycle, so two fine ranges need up to eight cycles, about the length of WAKE, whose release waits for the carry.
- The bench writes the window margin at power-up as test would, from the model's drift. With the reset margin of 16 LSB, the measured curve sent the first wakes at 153 MHz to 0 °C and at 147 MHz to 85 °C to ERROR after 1.11 and 1.29 µs, because the curve leaves the trims' straight line by up to 7.4 MHz (64 of the bank's smallest LSB). The margin must cover that departure, which also widens the blind zone of the range check by as much.
- MIDDLE holds its integral after ACQUIRE until a decision reversal from its third cycle on, or 16 cycles. It inherits up to one acquisition step of phase, about 6 ps, which its 0.25 MHz unit takes up to 17 decisions to pull in, and meanwhile the integral wound up and the first one or two windows failed the run bound. With the clamp and the margin alone the worst relock on the measured curve was 2.09 µs (125 to 85 °C at 147 MHz, listed as a miss then) and on the straight slope 1.71 µs. With the hold they are 1.86 and 1.57 µs, and the longest passage through MIDDLE fell from 102 to 80 decisions (case `middle_gear_span`, at most 96). A first version of the hold ended on any reversal, and it ended at once on the handover's own reversal, so the worst relock stayed at 2.15 µs.

## Tried and not kept

- A step of four times the acquisition step whenever a run of more than 8 equal decisions was under way, to pull in a large prediction error faster. Every cold lock ended in SEARCH after its 4096 decisions and the wakes timed out in ACQUIRE, because the boosted integral overshot by more than the proportional half-step within one run.
- Carrying the wake's shift into the coarse code also when the fine code would end within 64 LSB of either end, and the step lands it inside that margin. Without the hold in MIDDLE it fixed the 125 to 85 °C wake at 147 MHz (1.96 µs) but slowed the −40 to 0 °C wakes at 147 and 150 MHz to 2.18 and 2.13 µs. With the hold it moved the worst relock only from 1.86 to 1.84 µs, so it was left out.

Relock times move by about one 32-decision window (0.21 µs) with the restart phase, so a first wake whose prediction is 5 MHz or more off still lands within a few tenths of 2 µs. A better first prediction needs the curve's shape, which the trims at two temperatures cannot give.
