# Amplitude detector's bias leg stays on in lock

In the power bench's locked deck at tt (schematic, tail code 2, amp_en low as the logic drives it in LOCKED), the bias block's ib_amp leg carries 10.4 µA into the amplitude detector while the detector itself draws nothing from its own supply. The leg adds 12.5 µW to the bias's 0.48 mW in lock.

The leg's drain switch is driven from en, like the legs of the dividers and the buffer, so it follows the bias enable and not amp_en. The detector is on only in START and WAKE, so in lock the current flows into its input mirror and is wasted.

We did not change it, since the fix needs an amp_en input on the bias block and a second switch in that leg. The locked figure has room for it (23 mW against 36 mW), and in standby the leg is off with en.
