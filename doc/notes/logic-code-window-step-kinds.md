# Code window placed codes with one mean step

The code window places the settled code and the trims on one line in fine LSB. With the learned steps of each kind, the first version fed it the mean step over a group of four codes, (2 · b0 + b1 + cell) / 4. In the logic bench at tt (model) the cold lock at 153 MHz and 25 °C (case `cold_lock_153_25`) then went to ERROR 52 µs after power-up, at coarse 16 and fine 158, right after the step was learned. The reference sits on the 153 MHz bound, and between coarse 11 and 16 the mean step counts two cell steps of 86 LSB as 74, about 10 LSB short, which with the interpolation used up the margin of 16 LSB. The reference step in lock from 147 to 153 MHz failed the same way.

The code window now takes the three steps and places every code by the count of each kind of transition between it and coarse 63, the same line the drift table uses. The products for the four gaps become position differences, so the shared multiplier and its nine cycles stay. Both cases pass, and the short code-window bench has points with unequal steps.
