# Tail code on wake

WAKE read the amplitude detector 104.6 ns after amp_en, while the detector needs 153 to 197 ns at slow and at the wcs resistor corner (design review, R39). A tail move on wake is also a step of 5 to 18 MHz that the drift table, learned at another tail code, does not hold (R46). The logic bench's model had no tail term, so neither showed there.

We gave the model the tail code's own steps from the schematic's table, moved WAKE's read to 16 cycles after amp_en, stored a tail code with every drift-table entry, and served a tail move with a tail step on the same edge. The design is described in the logic notes under "Standby and wake" and "Tail code on wake".

## Failures met on the way

All runs are `python3 bench/logic.py` (model, tt tables of commit 9e92597) on the working tree between commits cbaf181 and 24d66d2, unless a commit is named.

- The tables' assumed swing slope of +0.3% a degree makes the model's search choose a lower tail code as it warms, the opposite of the schematic (codes 1 at −40 °C to 4 from 120 °C). With the tail steps added, the drift at the chosen code then zig-zags and leaves the straight line through −40 and 125 °C by up to 29 MHz, which we computed from the model's equations. The window margin would have been about 250 LSB, wider than the code window's own purpose. The slope is now −0.13% a degree in `tools/model_tables.py`, which brings the departure to 11.8 MHz and the chosen codes close to the schematic's.
- With the tail term and the logic of commit cbaf181 (8-cycle WAKE, no tail restore), 13 cases failed and the worst counted relock was 3.84 µs. The first wakes at a new temperature kept their tail code, whose fixed-code drift differs from the trims' line by up to a tail step.
- Serving every move with the tail step over-corrected the moves from entries filled without tail trims, whose positions already stand for the code the search would choose. A wake cooled from 100 to 60 °C relocked in 2.81 µs. Only learned entries, and entries filled as the staircase of the tail trims, are now served.
- With tail trims and a straight-line fill, the restored code was right but the line still left the model's settled curve by about 6.6 MHz at 0 °C, and the first wakes from −40 °C relocked in 2.14 and 2.03 µs. The staircase fill brought them to 1.78 and 1.92 µs.
- A tail step learned from the settled mean after a served move measured 28 and 36 LSB in the two served moves that reached the settled exit (wake_stby_in_carry and the wake from a learned entry at 78 °C), against about 70 LSB in the model. The settled mean carries the wake's own prediction error, so the step is a register trimmed at test and no learning was kept.
- The read at 16 cycles costs about 0.12 µs of relock. The same wakes read at 8 cycles relocked in 1.36 µs without drift against 1.48 µs now.
- The model's detector first followed every change within 50 ns, so an early read could not show. It now reads amp_high for 197 ns after amp_en. With the read put back at 8 cycles (about 100 ns after amp_en) on the logic of commit 8626815, the wakes stepped the tail code down when it should hold, down to code 0 over a series of wakes, and 6 of the 40 wake and cold-lock cases of the cold group (`+only=cold`) failed, two relocks at 2.05 µs and one at 13.04 µs among them. With the read at 16 cycles none fails.

## Figures

Logic bench at commit 24d66d2 (model, tt tables of commit 9e92597 with the swing slope above): failures 0, listed misses 6, relock_worst_us 1.92 (wake_warmed_40, 150 MHz from −40 to 0 °C), relock_measured_worst_us 1.91, cold_lock_worst_us 63.57, 1.16 CPU-minutes.

| case | move | relock (µs) |
|---|---|---|
| wake_tail_warmed_learned_entry, −40 to −32 °C | 6 to 7, served | 1.55 |
| wake_tail_warmed_filled_entry, −32 to 0 °C | 6 to 7, not served | 2.03 |
| wake_tail_cooled_learned_entry, 90 to 78 °C | 11 to 10, served | 1.88 |
| wake_tail_cooled_filled_entry, 78 to 45 °C | 11 to 10, not served | 2.12 |

The wakes from filled entries run without tail trims and are outside the relock conditions. With the trims written, the 40 °C wakes at the ends of the range restored the code the search would choose and no read moved it. The one served move with trims is in wake_stby_in_carry (6 to 7, 1.72 µs).

## What is left

- The tail step varies about threefold with temperature (87 to 127 LSB at −40 °C, 36 to 43 LSB from 120 °C at coarse 32), so one register leaves up to half a step of error at the ends of the range.
- The swing table and its slope are still assumed. The detector's settling of 197 ns is the schematic's figure at slow and wcs, and the read's margin of 12 ns holds at 76.5 MHz only.
- The tail steps come from tt alone.
