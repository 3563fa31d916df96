# amp_det: thresholds at a resistor corner

The thresholds are drops across rppd below gbias. In the first design the string carried a copy of ib, so the drops followed rppd's sheet resistance, which the kit's corners move by ±10%. In the testbench the combined corners stayed inside the windows, because the followers' own process shift moves the other way at the slow and fast corners. With the tt transistor models at 25 °C a short ramp deck (A from 0.35 to 0.70 V in 700 ns, rising only) read 0.468 and 0.582 V with the typical resistor and capacitor models, 0.517 and 0.639 V with the wcs ones and 0.418 and 0.523 V with the bcs ones (schematic). Once the bias leg moved onto amp_en the amplitude detector testbench at tt read 0.483 and 0.600 V (A rising, 25 °C), above both windows.

## Fix

The string current now comes from a reference made across rppd in the block itself. Two pnp at one to eight run at equal current, an amplifier holds the two branch nodes together, and each branch carries VBE/R1 plus the PTAT current that the VBE difference drives through R2. The string mirrors twice that current, so each drop is VBE times a ratio of rppd resistors plus the PTAT part, and the sheet resistance drops out. R1 and R2 were set so that the string drops rise by about 5% from −40 to 125 °C, close to the rise of the first design's drops, because the followers and comparators read a slightly lower A as temperature rises. The reference is off in standby and starts as described in "amp_det: start-up of the threshold reference". In standby every mirror line is pinned, the reference's branches, amplifier, start-up and precharge carry no current, and the block draws 0.05 and 0.13 µA at tt (25 and 65 °C) and 0.34 µA at slow, 125 °C (amplitude detector testbench, schematic). While on it draws 118 µA at tt.

## Results

The table gives each threshold as A a side, with A rising and falling through the main testbench's ramps and A rising through the wake testbench's ramp (both at 0.1 V in 400 ns). The windows are 0.423 to 0.477 V and 0.557 to 0.603 V.

| corner | temperature | low, rising | low, falling | high, rising | high, falling | testbench |
|---|---|---|---|---|---|---|
| tt | 25 °C | 0.456 | 0.445 | 0.582 | 0.571 | amplitude detector testbench |
| tt | 65 °C | 0.454 | 0.442 | 0.583 | 0.572 | amplitude detector testbench |
| slow | 125 °C | 0.445 | 0.430 | 0.573 | 0.560 | amplitude detector testbench |
| slow | 85 °C | 0.451 | 0.436 | 0.573 | 0.560 | amplitude detector testbench |
| fast | −40 °C | 0.465 | 0.455 | 0.590 | 0.581 | amplitude detector testbench |
| fast | 0 °C | 0.464 | 0.455 | 0.592 | 0.583 | amplitude detector testbench |
| tt, wcs resistor and capacitor | 25 °C | 0.453 | – | 0.577 | – | wake testbench |
| tt, wcs resistor and capacitor | 65 °C | 0.451 | – | 0.579 | – | wake testbench |
| tt, bcs resistor and capacitor | 25 °C | 0.459 | – | 0.587 | – | wake testbench |
| tt, bcs resistor and capacitor | 65 °C | 0.458 | – | 0.588 | – | wake testbench |
| tt, wcs resistor, bcs capacitor | 25 °C | 0.463 | – | 0.591 | – | wake testbench |
| tt, wcs resistor, bcs capacitor | 65 °C | 0.461 | – | 0.592 | – | wake testbench |
| tt, bcs resistor, wcs capacitor | 25 °C | 0.449 | – | 0.574 | – | wake testbench |
| tt, bcs resistor, wcs capacitor | 65 °C | 0.447 | – | 0.574 | – | wake testbench |

At typical transistors and 25 °C the resistor and capacitor corners move the low threshold between 0.449 and 0.463 V and the high one between 0.574 and 0.591 V, about 3% each, against 24% and 20% before. What remains comes mostly from the capacitor models, which move the coupling ratio of the input caps (0.453 and 0.463 V for the low threshold with the wcs resistor and either capacitor). Every figure is inside its window. The slow corner sits lowest, with the high threshold falling through 0.560 V at 125 °C, 3 mV above the window, because the followers' process shift is no longer offset by the resistor. The gap between rising and falling A is lag of the comparators, as described in "amp_det: comparator lag read as hysteresis", so the static thresholds lie between the two figures.
