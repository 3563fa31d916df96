# Fit deck at slow misread the steps that followed large changes

With the mended oscillator the loop bench's fit at slow (coarse 10, fine 137, tail code 5, schematic) still failed its residual check, at 62.2 kHz against 12.6 kHz, although the swing settles within 12 ns there. Two things moved the reference reads.

- The reads that came 1.5 to 5 ns after a change of fine bit 4, 5 or 6 sat 100 to 240 kHz above the others. A tank deck with fine bit 7 toggled at 40 ns showed why: the frequency was 0.81 MHz from its final value 4 ns after the change, 0.16 MHz after 8 ns, 44 kHz after 12 ns and 18 kHz after 14 ns. Each varactor's gate returns to its bias through 120 kΩ of rhigh (more at the slow corner), so a code change leaves a tail of about 4% of its step that decays with about 2.6 ns.
- The first reference read, 20 ns after the kick, was 330 kHz below the later ones, and with a 30 ns lead still 80 kHz below, 20 kHz at 40 ns.

Each change now waits in proportion to the logarithm of its step, so that its tail is near 5 kHz when the read opens: 4 ns for fine bit 0 up to 17 ns for bit 7, 4 ns for a low-gear half and 13 ns for an acquisition half. The lead is 50 ns, and the deck about 340 ns. With a 30 ns lead the same deck left 10.8 kHz of residual at slow against 11.1 kHz, all of it at the first reference read, and with a 40 ns lead the loop bench by hand read 7.9 kHz at slow and 5.0 kHz at tt.

Splitting the deck in two, bits 0 to 5 in one and bits 6 and 7 with the four halves in the other, run side by side, cut the fit's wall time from about 340 to 210 ns of deck, but each deck needs its own 50 ns lead, so it cost about 50 ns more CPU a corner. It was not kept, because the CI's CPU minutes are the tighter budget.
