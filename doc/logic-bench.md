# Logic bench

The logic bench closes the loops of `pll_control` around a phase-domain model of the oscillator, the dividers, the detector and the amplitude detector, in Icarus. It is the command bench `logic` (`python3 bench/logic.py`, or `make logic`) and runs at no corner. It runs the model's known answers (`tests/cases/tb_model.sv`), the reset test (`tests/cases/tb_control_reset.sv`), the closed-loop testbench (`tests/cases/tb_logic.sv`) and the standby testbench (`tests/cases/tb_standby.sv`, described in the logic notes), in about 1.3 CPU-minutes with the compiles.

## Model

The model (`tests/cases/pll_model.sv`) reads the table file `tests/cases/model_tables_tt.txt`, which `tools/model_tables.py` writes from the model bench's tuning and oscillator records at tt (`make model-tables`). The committed file was made from the records of the CI run of commit 9e92597 (schematic). The same run of the tool writes the assumed drift curve `tests/cases/drift_curve_assumed_tt.txt`.

- The oscillator frequency is the table's frequency at the coarse code, plus the fine code times the LSB at that code, plus the proportional units, plus the drift at the present temperature less the drift at 25 °C, plus the tail code's own offset. The LSB, the units and the tail offset scale with the fine range measured at each code, as f cubed. The table's frequencies at the 64 codes carry the bank's own steps, about 68, 73 and 86 fine LSB for the three kinds of transition.
- The drift is a fixed-code drift: a straight slope from the table, or a curve of points with straight lines between them when a testbench loads one.
- The tail offset counts the steps between the present tail code and code 7, which the model's own search chooses at 25 °C and which stands for the schematic's code 2, at which the tables and the straight drift were taken. A higher code lowers the frequency.
- A selected proportional unit moves half its step up or down with the decision. An unselected unit holds one half on and one off and adds nothing.
- The divided phase is integrated exactly between changes of the codes, and the div32 and div64 edges are scheduled from it. While div_preset is high div32 and div64 are low. The first div32 edge comes the table's restart (`divider_restart_cycles`) plus the restart phase oscillator cycles after div_preset falls, and div64 rises with it. The restart phase is where the release falls in the d2 period, 0 to 2 oscillator cycles, which the wake cases set and every other release leaves at 0. A case can also move the release by part of a divided cycle.
- The decision at each reference rising edge is up when the divided phase has not reached its next whole cycle, and it changes 150 ps after the edge.
- The tank runs 30 ns after bias_en and tail_en are both high, and stops at once without them.
- The amplitude detector reads a swing table over the tail code with a slope in temperature, 50 ns after a change. After amp_en rises, amp_high reads high until the trough hold settles 197 ns later, the detector's settling at slow and at the wcs resistor corner (design review, R39).

The tail steps come from the table of the design note "Oscillator drift from −40 to 140 °C at tt" (`make drift-curve`, schematic, tt, coarse 32 and fine 128): the frequency differences between tail codes 1 and 2, 2 and 3, and 3 and 4 every 20 °C from −40 to 140 °C, read between those points.

| °C | −40 | −20 | 0 | 20 | 40 | 60 | 80 | 100 | 120 | 140 |
|---|---|---|---|---|---|---|---|---|---|---|
| model codes 6 to 7 (schematic 1 to 2), MHz | 12.12 | 11.44 | 10.56 | 9.64 | 8.72 | 7.81 | 6.93 | 6.18 | 5.63 | 5.10 |
| model codes 7 to 8 (schematic 2 to 3), MHz | 16.08 | 14.99 | 13.79 | 12.50 | 11.15 | 9.73 | 8.38 | 7.08 | 5.96 | 5.00 |
| model codes 8 to 9 (schematic 3 to 4), MHz | 17.61 | 16.43 | 15.12 | 13.71 | 12.20 | 10.61 | 9.01 | 7.44 | 5.96 | 5.00 |

Code 3 was not held at 120 and 140 °C, so half the step from code 2 to code 4 stands for both steps there. Steps below model code 6 repeat the first row and steps above code 9 the last. The swing table's slope of −0.13% a degree (`tools/model_tables.py`) makes the model's search choose code 6 at −40 °C, 7 from about −30 to 30 °C, 8 to about 110 °C and 9 above, as the schematic's search chose codes 1 to 4 from −40 to 120 °C. The swing at each code remains assumed.

The proportional units (0.254 and 8.38 MHz) come from the varactor testbench at tt. The straight drift of −0.586 MHz/°C is measured: the model bench at tt (schematic) moved −23.4 MHz from 25 to 65 °C at the START codes with the tail code the logic chose. The measured drift curve of the bench is `tests/cases/drift_curve_code2_tt.txt`, the frequency at tail code 2 copied from the same note's table, since the model adds the tail steps itself. It falls 98.4 MHz from −40 to 140 °C. The curve at the tail code chosen at each temperature, `tests/cases/drift_curve_tt.txt` from `make drift-curve`, falls 120.5 MHz because it also holds the schematic's own tail steps, and the bench no longer reads it. The assumed curve `tests/cases/drift_curve_assumed_tt.txt` has the shape the first schematic showed (design review, R23: +0.5 MHz/°C near −40 °C and −1.3 MHz/°C near 125 °C), a parabola whose mean slope from 25 to 65 °C is the measured one. The mended oscillator does not show that shape at tt, but the drift at slow and fast is not measured over the range, so its wakes stay in the bench. The restart of 3.562 oscillator cycles is the earliest first div32 edge after the release that the restart bench fits on `pll_top` at tt (schematic, by hand on c8a256c), and `make restart-table` writes it into the table. The swing table is assumed.

## Cases

Every case checks its outcome and prints one line, `case NAME pass|fail detail`. A case also fails on an unknown output, lock and error together, a coarse jump of more than one code with the loop closed, a lock flag less than 32 decisions after entering LOCKED, or a running tank with the bank supply off. Lock is judged over 512 reference cycles: the flag held, one div32 edge for each reference edge within one, and the phase within 50 ps. Every power-up with registers writes the temperature, the code-window trims at −40 and 125 °C, the window margin as test would set it (16 LSB plus the largest departure from the straight line through the trim temperatures of the model's drift at the tail code its search chooses), and the tail codes its search chooses at −40 and 125 °C, and the cold locks set window_enable.

| group | cases | pass when |
|---|---|---|
| cold lock | 147, 150 and 153 MHz at −40, 25 and 125 °C, code window set | lock within 80 µs, no error |
| standby pulses | a pulse at a seeded offset in each state, RESET to WAKE, and in ERROR | the next state reached, lock at the end, ERROR kept |
| wake | no drift, 40 °C of warming from −40 °C and of cooling from 125 °C at 147, 150 and 153 MHz, at 150 MHz the return and a second wake with the table learned, the fine code near either end and mid at sleep (30 to 40 °C asleep, carried into the coarse code), stby again in the first cycle of WAKE and during a coarse carry | relock within 2 µs without a search, the amplitude read moving the restored tail code by at most one code |
| tail moves on wake | without tail trims: from a lock at −40 °C with TAIL_START 4, wakes at −32 °C (a learned entry) and at 0 °C (a filled one), and from a lock at 90 °C with TAIL_START 12, wakes at 78 °C and at 45 °C | the tail code moved by the read, relock within 2 µs for the learned entries without a search; the wakes from filled entries are outside the relock conditions |
| restart phase | eight wakes without drift, the restart phase from 0 to 1.75 oscillator cycles a quarter cycle apart | every relock within 2 µs |
| wake outside the relock conditions | dividers released 0.1 of a divided cycle (about three oscillator cycles) early or late, a temperature register never written with 10 °C asleep | relock without a search, and no shift on wake for the unwritten register |
| curved drift | the 40 °C wakes at both ends again on the measured curve with the code window, and on the assumed curve without it | as for wake |
| middle gear | every passage from ACQUIRE through MIDDLE to LOCKED in the cold locks and wakes on the straight drift (`middle_gear_span`) | at most 96 decisions in MIDDLE |
| coarse steps | from lock at 147.5 MHz and 25 °C, eight coarse steps down forced by the reference, which serve every kind twice, and eight back up | phase excursion within 1500 cycles of each step at most 20 ps, the first step of each kind and the later ones reported apart |
| reference steps | 147 to 153 MHz in lock and in standby | lock at the new frequency, no error |
| out of range | below and above the bank's reach, 140 and 160 MHz, 146 MHz at −40 °C and 154 MHz at 125 °C with the window set | error flag, lock never reported, the cause in STATUS (search failed, or the code window where the bank reaches) |
| stopped reference | from lock at 150 MHz and 25 °C, and at a seeded point of SEARCH, the reference stopped for 15, 30, 56, 100 and 500 ns, resuming in phase (a whole number of periods) and half a period off | no search and no error, lock judged after 1500 reference cycles, and for the stops of 500 ns the lock flag down within 150 ns of the first missing edge (in SEARCH, lock within 80 µs of enable) |
| reference returning elsewhere | from lock at 150 MHz, a stop of 500 ns and the reference back at 75 MHz and at 100 MHz | the lock flag down, never raised again, error flag with the cause "search failed" |
| slow reference | enable with a 10 MHz reference and the reset values | error flag with the cause "reference", lock never reported |
| end codes | lock at coarse 0 and 63, then drift beyond the fine range | error flag with the cause "end code reached", without a coarse wrap |
| learned step | nominal step register 5 LSB above the larger neighbouring step | learned within 2 LSB, then as many coarse steps in lock as the warming needs, without a search |
| start | no tail code inside the amplitude window | error flag with the cause "tail window", no lock |
| registers | temperature written in standby | value kept after wake |

Every wake case steps the restart phase on by three eighths of the d2 period (0.75 oscillator cycles) from the one before, so the wakes together cover the whole period. The fine code is brought near an end by warming or cooling in lock with the low-gear step raised to the middle gear's, and the temperature register follows, as the radio would write it. A wake prints the coarse and fine codes its shift moved (`shift=coarse/fine`) and the restart phase.

## Figures

| figure | meaning |
|---|---|
| failures | cases that failed and are not on the miss list, and listed cases that now pass |
| listed_misses | cases on the miss list that failed |
| reset_unknowns | unknown output bits in the reset test |
| out_of_range_misses | out-of-range cases without the error flag, or with lock |
| out_of_range_cases | out-of-range cases run, the 10 MHz reference included |
| cold_lock_worst_us | longest cold lock |
| relock_decisions_worst, relock_worst_us | longest wake to lock flag on the measured drift, straight and curved, over the wake and restart-phase cases |
| relock_measured_worst_us | the same on the measured curve alone |
| relock_curve_worst_us | the same on the assumed curved drift |
| relock_any_worst_us | longest over every wake, the cases outside the relock conditions included |
| coarse_step_excursion_worst_ps | largest phase excursion of a coarse step from lock |
| stby_pulses, standby_entry_ns | stby pulses sent by the standby testbench, and the longest entry into STANDBY |
| standby_clock_edges, standby_hangs | clock edges in the logic while asleep, and pulses that left the logic clock stopped with stby low |

A case that fails and stays in the bench is named, with its reason, in `tests/cases/logic_misses.txt`. The bench prints it as a listed miss, and a listed case that passes fails the bench until it is taken off the list.

The bench fails, with none of these figures, when a simulation does not compile, exits with an error, runs past its watchdog of 1,200,000 reference cycles, or prints a line that does not parse.

## Results

The logic bench at commit c8a256c (model, tables from the schematic records of commit 9e92597 with the swing slope of −0.13% a degree and the dividers' restart of 3.562 cycles from the restart bench at tt, fixed-code curve from the drift-curve note) gave these figures:

| figure | value |
|---|---|
| relock_worst_us | 3.49 (limit 2) |
| relock_measured_worst_us | 3.43 |
| relock_decisions_worst | 479 |
| relock_curve_worst_us | 4.71 |
| relock_any_worst_us | 4.71 |
| coarse_step_excursion_worst_ps | 0.8 (limit 20) |
| cold_lock_worst_us | 64.78 (limit 80) |
| failures | 0 |
| listed_misses | 42 |
| out_of_range_misses, out_of_range_cases | 0, 7 |
| standby_entry_ns, standby_clock_edges, standby_hangs | 56.6, 0, 0 (197 pulses) |

The run took 1.13 CPU-minutes. Every counted wake takes 2.67 to 3.49 µs and is a listed miss, because the first div32 edge after the release follows the releasing reference edge by 3.6 to 5.6 oscillator cycles and acquisition pulls that phase in after every release. A release moved 0.1 of a divided cycle early (`wake_release_early`) relocks in 1.46 µs. The six first wakes on the assumed curve take 3.69 to 4.71 µs. The two saturation cases at the end codes go to ERROR, since the pull-in after the search carries the fine code past its end before the coarse code can step. In `learned_step` the cold lock learns a step 1 LSB smaller than with the earlier restart of 3.719 cycles, and warming then carries the coarse code one step past the expected one. Every stop of the reference relocked without a search, in 2.60 to 2.67 µs after a long stop (design note "Stopped reference and the count that confirms a return"). The stretch of 1 µs is not met.
