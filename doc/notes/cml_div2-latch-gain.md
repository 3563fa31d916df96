# cml_div2 latch gain

With 4 um hold pairs and 500 ohm loads at 0.8 mA a latch, the divider settled at its symmetric point: both outputs at 1.03 V with 30 mV of 4.8 GHz ripple and no division, even when started off balance. The hold-pair loop gain was near 1, because each device ran at about 100 uA/um in strong inversion and the clock only partly steered the tail.

Widening the hold pair to 12 um (about 33 uA/um) and the clock pair to 12 um raised the loop gain near 2. The divider then gave 0.68 V peak-to-peak differential at 2.4 GHz (divider_tb, tt, 4.8 GHz, 0.5 V).
