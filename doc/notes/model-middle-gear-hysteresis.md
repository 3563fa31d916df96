# model: the middle gear does not settle with the detector's measured hysteresis

The model bench at tt measures a detector hysteresis of 0.86 ps on the transistor detector (its own testbench, flip point after an up decision 0.86 ps below the one after a down decision) and a low-gear half of 0.100 MHz. With these figures every noiseless cold lock stalls in MIDDLE. The loop reaches MIDDLE at 56.8 to 59.1 µs, then cycles between MIDDLE and ACQUIRE until the 100 µs limit, and never raises the lock flag (147, 150 and 153 MHz, restart phases 0 and 0.5, the model runs of 96a8228, run by hand on the decks of the tt model bench at f4b8a04). The chained run, whose reference and detector carry their noise, locked at 59.19 µs and relocked in 1.76 µs waking at 65 °C. Waking back at 25 °C it stayed in MIDDLE for the whole 10 µs window.

The cause is the middle gear's integral step against a proportional step that the hysteresis delays. The low-gear unit moves the phase about 0.14 ps a reference cycle, so crossing 0.86 ps of hysteresis takes about six decisions, and the decisions come in runs of up to about 25 (seen in a first run on hand-set tables with 0.9 ps of hysteresis). Over such a run the middle step of 32/256 LSB a decision (about 18 kHz) adds more frequency than the 0.2 MHz between the unit's two states, so the limit cycle grows instead of settling, and the gear's exit test (no run of more than 8) is never met.

Two runs by hand at tt on the same records show the margin:

| change | noiseless cold lock at 150 MHz |
|---|---|
| none (hysteresis 0.86 ps, middle step 32) | stalls in MIDDLE |
| middle step register (0x05) written to 16 | lock at 58.83 µs |
| hysteresis set to 0.5 ps, middle step 32 (first tables) | lock at 58.65 µs |

We kept the bench at the register's reset value, since the middle step belongs to the loop's design and not to the user's start-up writes. Either a smaller reset value of the middle step or a detector with less hysteresis would let the gear settle. The figure in the bbpd testbench is taken after a 20 ps preset cycle, which may overstate the memory left by the sub-picosecond decisions of a settled loop.
