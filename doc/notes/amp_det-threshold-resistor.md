# amp_det: thresholds at a resistor corner

The thresholds are drops across rppd below gbias. In the first design the string carried a copy of ib, so the drops followed rppd's sheet resistance, which the kit's corners move by ±10%. In the testbench the combined corners stayed inside the windows, because the followers' own process shift moves the other way at the slow and fast corners. With the tt transistor models at 25 °C a short ramp deck (A from 0.35 to 0.70 V in 700 ns, rising only) read 0.468 and 0.582 V with the typical resistor and capacitor models, 0.517 and 0.639 V with the wcs ones and 0.418 and 0.523 V with the bcs ones (schematic). Once the bias leg moved onto amp_en the amplitude detector testbench at tt read 0.483 and 0.600 V (A rising, 25 °C), above both windows.

## Fix

The string current now comes from a reference made across rppd in the block itself. Two pnp at one to eight run at equal current, an amplifier holds the two branch nodes together, and each branch carries VBE/R1 plus the PTAT current that the VBE difference drives through R2. The string mirrors twice that current, so each drop is VBE times a ratio of rppd resistors plus the PTAT part, and the sheet resistance drops out. R1 and R2 were set so that the string drops rise by about 5% from −40 to 125 °C, close to the rise of the first design's drops, because the followers and comparators read a slightly lower A as temperature rises. The reference is off in standby and starts as described in "amp_det: start-up of the threshold reference". In standby the block draws 0.02 to 0.13 µA at tt (amplitude detector testbench and wake testbench, schematic), so nothing of the reference stays on.

## Results

The table gives each threshold as A a side, with A rising and falling through the main testbench's ramps and A rising through the wake testbench's ramp (both at 0.1 V in 400 ns). The windows are 0.423 to 0.477 V and 0.557 to 0.603 V.

RESULTS_TABLE

Over the resistor and capacitor corners at typical transistors the low threshold moves by LOWSPREAD and the high one by HIGHSPREAD, against 24% and 20% before. The gap between rising and falling A is lag of the comparators, as described in "amp_det: comparator lag read as hysteresis", so the static thresholds lie between the two figures.
