# Logic bench

The logic bench closes the loops of `pll_control` around a phase-domain model of the oscillator, the dividers, the detector and the amplitude detector, in Icarus. It is the command bench `logic` (`python3 bench/logic.py`, or `make logic`) and runs at no corner. It runs the model's known answers (`tests/cases/tb_model.sv`), the reset test (`tests/cases/tb_control_reset.sv`) and the closed-loop testbench (`tests/cases/tb_logic.sv`), in about 0.3 CPU-minutes with the compiles.

## Model

The model (`tests/cases/pll_model.sv`) reads the table file `tests/cases/model_tables_tt.txt`, which `tools/model_tables.py` writes from the record of the model bench's tuning part at tt (`make model-tables`).

- The oscillator frequency is the table's frequency at the coarse code, plus the fine code times the LSB at that code, plus the proportional units, plus the drift times the temperature's distance from 25 °C. The LSB and the units scale with the fine range measured at each code, as f cubed.
- A selected proportional unit moves half its step up or down with the decision. An unselected unit holds one half on and one off and adds nothing.
- The divided phase is integrated exactly between changes of the codes, and the div32 and div64 edges are scheduled from it. While div_preset is high the dividers hold their preset state, so the first div32 edge comes one divided cycle after the release (less an offset that a case can set).
- The decision at each reference rising edge is up when the divided phase has not reached its next whole cycle, and it changes 150 ps after the edge.
- The tank runs 30 ns after bias_en and tail_en are both high, and stops at once without them.
- The amplitude detector reads a swing table over the tail code with a slope in temperature, 50 ns after a change.

The proportional units (0.254 and 8.38 MHz) come from the varactor testbench at tt. The drift of −0.75 MHz/°C is the first schematic's (design review, R17), with the frequency taken to fall as the die warms, and the swing table is assumed, because no drift or amplitude detector has been measured on the present design.

## Cases

Every case checks its outcome and prints one line, `case NAME pass|fail detail`. A case also fails on an unknown output, lock and error together, a coarse jump of more than one code with the loop closed, a lock flag less than 64 decisions after entering LOCKED, or a running tank with the bank supply off. Lock is judged over 512 reference cycles: the flag held, one div32 edge for each reference edge within one, and the phase within 50 ps.

| group | cases | pass when |
|---|---|---|
| cold lock | 147, 150 and 153 MHz at −40, 25 and 125 °C, code window set | lock within 80 µs, no error |
| standby pulses | a pulse at a seeded offset in each state, RESET to WAKE, and in ERROR | the next state reached, lock at the end, ERROR kept |
| wake | no drift, 40 °C warmer and cooler, fine code near either end, the range edges after 40 °C, dividers restarting 0.1 of a divided cycle early or late | relock without a search, tail moved by at most one code |
| reference steps | 147 to 153 MHz in lock and in standby | lock at the new frequency, no error |
| out of range | below and above the bank's reach, 140 and 160 MHz, 146 MHz at −40 °C and 154 MHz at 125 °C with the window set | error flag, lock never reported |
| end codes | lock at coarse 0 and 63, then drift beyond the fine range | error flag without a coarse wrap |
| learned step | nominal step register 5 LSB above the larger neighbouring step | learned within 2 LSB, a coarse step in lock without a search |
| start | no tail code inside the amplitude window | error flag, no lock |
| registers | temperature written in standby | value kept after wake |

## Figures

| figure | meaning |
|---|---|
| failures | cases that failed |
| reset_unknowns | unknown output bits in the reset test |
| out_of_range_misses | out-of-range cases without the error flag, or with lock |
| out_of_range_cases | out-of-range cases run |
| cold_lock_worst_us | longest cold lock |
| relock_decisions_worst, relock_worst_us | longest wake to lock flag |

The bench fails, with none of these figures, when a simulation does not compile, exits with an error, runs past its watchdog of 400,000 reference cycles, or prints a line that does not parse.
