# Tank frequency drifts for tens of nanoseconds after start-up

The first fine-bank and prop-bank fits at tt gave a fine LSB of 3 MHz and a low-gear half of −1.2 MHz. The first step of every stepped transient read 2 to 5 MHz low, because the oscillator was still settling when its window opened. A 40 ns run at one code (coarse 26, fine 128) showed the frequency rising from 4.764 to 4.793 GHz with a time constant of about 6 ns, and the vco_core tail node and the fine-bank bias steady after 4 ns. The slow nodes are the coarse bank's gate rail, which starts near 0.88 V because the off cells' followers draw about 140 µA from it until their floating nodes have been pumped up, and the floating nodes themselves, which the 100 nA bleed pulls down slowly.

Fix: every tank deck now holds its first code for a 30 ns lead-in before the first window (20 ns in the tuning sweep, where only differences between neighbouring codes matter), the kick is ±0.3 V instead of ±0.1 V, and the transistor loop decks release the dividers and the logic only after the same 30 ns.
