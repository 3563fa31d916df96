# First settle at coarse 0 can read as out of reach

In the logic bench at tt (model, tables from the mended oscillator), the case `saturation_coarse_0` locks at 159.47 MHz, where coarse 0 needs fine 220. With the dividers' restart delay of 0.5 ns in the model and the divider preset register at its reset value of 2, the cold lock went to ERROR at coarse 0 56 µs after power-up. The first settle after the search starts from fine 128, and its first swing overshot to 255 for a whole window, which the sequence reads as a search result more than a fine range away. At coarse 0 there is no code to step to, so it goes to ERROR. With the restart delay at 0 or 0.4 ns, or with the preset register written for the lock frequency as the bench now does, the same case locked and then met its error flag as expected.

The outcome depends on the phase at the release, so a reference near the top of the band at coarse 0 (or near the bottom at coarse 63) can be refused on a cold start. The rule was left as it is. Asking for two whole windows at the end before ERROR at an end code would avoid it at the cost of one window on a true out-of-reach start.
