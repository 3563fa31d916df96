# Drift table entries learned at two reference frequencies

The drift table stores settled codes, so an entry holds the reference frequency of its lock as well as the drift. In the logic bench at tt (model) the first version moved the whole table only when a lock fell more than one fine range off it, and otherwise the entries around the lock's temperature. The cases that bring the fine code near an end did so by ramping the reference in lock, up to 14 MHz at the oscillator, and the next lock then refreshed its own segment at the new reference while the others kept the old one. The wake with stby again in WAKE (case `wake_stby_in_shift`) applied +51 LSB where 20 °C of cooling needs about −82, and relocked in 3.63 µs after two coarse steps in ACQUIRE.

Two changes were made:

- The first lock after enable or after a search moves the whole table, because the straight line through the trims sits at the 150 MHz mid of the window and the search may follow a new reference. The threshold for moving the whole table at a later lock is two fine ranges, since the straight line can be off by about one fine range at the ends of the temperature range (design review, R30).
- The bench brings the fine code near an end by drift in lock, as the chip meets it, with the temperature register following.

The case then relocked in 1.48 µs. A reference that moves by more than a few MHz in lock without a search still leaves the segments it has not refreshed at the old level, until the first lock more than two fine ranges off.

In the same work the bench wrote 135 °C to the signed 8-bit temperature register, which reads −121 °C, and predicted a shift the wrong way. The wake cases now stay inside −40 to 125 °C.
