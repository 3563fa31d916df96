# Logic bench tables from the mended oscillator

The model bench at tt (schematic, iref-fed oscillator, tail code 2 chosen by the logic's search against the transistor amplitude detector) measured −23.4 MHz for 40 °C at the START codes, against the first schematic's −30 MHz that the logic bench's tables assume. `tools/model_tables.py` now takes the drift from the model bench's oscillator record, and the tables were made again from that run's tuning and oscillator records.

With those tables the logic bench gave a worst relock of 4.67 µs (6.53 µs before) and a worst cold lock of 65.68 µs, and one case failed: `learned_step` locked at coarse 30 instead of 29, learned 73 LSB against true steps of 67.5 and 72.7 LSB on either side, and when warmed stepped the coarse code twice, to 28, where one step was expected. The mended bank's steps differ from code to code by more than the old tables showed, which is the case of one learned step serving every kind of transition (design review, R32). The learned step per kind of transition belongs with the relock work on the logic.

The committed tables therefore stay those of the earlier tuning run with the assumed drift, so the logic bench keeps the row it has met. The new tables are made by `make model-tables` and are to be committed with the logic that learns a step per kind of transition.

The tables made from those records are now committed, with the logic that keeps a learned step for each kind of transition and predicts the drift on wake. The case `learned_step` passes on them (see the note on the steps of each kind).
