# Oscillator drift from −40 to 140 °C at tt

The model bench measures the drift over 40 °C only, so we measured the mended oscillator over the whole range for the logic bench's drift curve. `make drift-curve` (`bench/drift_curve.py`) runs the model bench's tail search deck once a temperature, every 20 °C from −40 to 140 °C, at tt on the schematic. Each deck holds coarse 32 and fine 128 (the START codes), steps the tail code from the TAIL_START reset value of 4 as the logic's search does, holds the chosen code for 15 ns, and then holds tail codes 1 and 2 for 15 ns each. The frequency of each code is read over the last 5 ns of its dwell or hold. The case file `tests/cases/drift_curve_tt.txt` keeps the frequency at the chosen code as an offset from 20 °C.

The run took 51.1 CPU-minutes for the ten decks (3.4 to 6.7 each, the longest at −40 °C where the search took three steps), two at a time. About 20 CPU-minutes more went into the two aborted first runs described below.

| temperature (°C) | chosen tail code | swing a side (V) | frequency (GHz) | code 1 | code 2 | code 3 | code 4 |
|---|---|---|---|---|---|---|---|
| −40 | 1 | 0.506 | 4.764907 | 4.764893 | 4.752771 | 4.736696 | 4.719083 |
| −20 | 2 | 0.560 | 4.743673 | 4.755057 | 4.743615 | 4.728624 | 4.712194 |
| 0 | 2 | 0.556 | 4.733617 | 4.744130 | 4.733570 | 4.719783 | 4.704659 |
| 20 | 2 | 0.552 | 4.722793 | 4.732395 | 4.722752 | 4.710254 | 4.696542 |
| 40 | 2 | 0.548 | 4.711346 | 4.720039 | 4.711316 | 4.700168 | 4.687970 |
| 60 | 2 | 0.543 | 4.699535 | 4.707299 | 4.699492 | 4.689760 | 4.679149 |
| 80 | 2 | 0.539 | 4.687553 | 4.694464 | 4.687539 | 4.679160 | 4.670153 |
| 100 | 3 | 0.569 | 4.668894 | 4.682155 | 4.675979 | 4.668895 | 4.661453 |
| 120 | 4 | 0.584 | 4.652623 | 4.670164 | 4.664531 | | 4.652609 |
| 140 | 4 | 0.566 | 4.644406 | 4.659502 | 4.654398 | | 4.644395 |

At the chosen code the frequency falls 120.5 MHz from −40 to 140 °C. From 20 to 60 °C it falls 23.3 MHz, which agrees with the model bench's −23.4 MHz from 25 to 65 °C. At a fixed tail code the drift is nearly straight, −0.46 MHz/°C at the cold end and −0.60 MHz/°C at 80 °C at code 2, so the mended oscillator does not have the first schematic's shape (design review, R23). The chosen-code curve is steeper where the chosen code changes, −1.06 MHz/°C from −40 to −20 °C and −0.93 from 80 to 100 °C. It leaves the straight line through −40 and 125 °C by up to 7.4 MHz at −20 °C and 5.8 MHz at 80 °C.

The search starts at code 4 and stops at the first code below the amplitude detector's high threshold. That threshold moves with temperature, so code 1 is chosen at −40 °C although code 2 (0.563 V) is inside the 0.465 to 0.578 V window at 25 °C, and code 4 is chosen from 120 °C.

The frequency depends on the tail code as much as on 20 to 30 °C of temperature. One code moves it by 12 to 18 MHz at −40 °C and by 5 to 6 MHz at 120 and 140 °C, up as the swing falls. This matters for the wake in two ways:

- A wake keeps its tail code unless the detector reads outside its window, so the drift it sees is the fixed-code drift, not the chosen-code curve. From −40 °C (code 1) to 0 °C it is −20.8 MHz at code 1 against −31.3 MHz on the chosen-code curve.
- When WAKE's single read does move the tail code, the frequency jumps by one code's step, which the drift table does not predict.

The logic bench's model has no tail-code term, and its swing table is assumed, so neither effect is in the bench. The chosen-code curve is the one fed to it, since the logic's locks at each temperature also learn the code of a cold lock.

The operating point at −40 °C failed with the default node tolerance (transient operating point, timestep too small, after gmin and source stepping had failed). With `vntol` raised from 1 to 10 µV it converged, so every deck of the run uses 10 µV. At 20 to 60 °C the result agrees with the model bench, run at the default, within 0.15 MHz. The failed operating point also left the tail search's control loop reading empty vectors without end. The loop is now bounded at 17 reads, so a failed transient ends the deck, which then fails on its error lines.

A first run of the target held tail code 2 after the search with only the lines that differed from the start code, which gave code 3 where the search had chosen code 1. The tail search deck now sets every tail line that a later segment names.
