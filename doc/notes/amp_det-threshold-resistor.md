# amp_det: thresholds at a resistor corner

The thresholds are set by a copy of ib across rppd, so they follow rppd's sheet resistance, which the kit's corners move by ±10%. In the testbench the combined corners stay inside the windows: the low threshold reads 0.439 to 0.477 V and the high 0.553 to 0.595 V over tt, slow and fast at both temperatures (amplitude detector testbench, schematic). The resistor's 10% is mostly taken back there by the followers' own process shift, which moves the other way at those corners.

That cancellation is an accident of how the corners are combined. A short ramp deck (A from 0.35 to 0.70 V in 700 ns, rising only) with the tt transistor models at 25 °C read 0.468 and 0.582 V with the typical resistor and capacitor models, 0.517 and 0.639 V with the wcs ones, and 0.418 and 0.523 V with the bcs ones (schematic). Each set moves by about 10% and falls outside the windows.

No fix was kept. The spread can only be closed by a trim of the string or by an iref that is itself made across rppd, so that the product of current and resistance becomes a ratio. The windows leave ±6% on the low threshold and ±4% on the high, so the block meets them only while the resistor is within about 4% of typical.
