# Relock takes 1.7 to 6.5 µs in the logic bench

The logic bench counts the decisions and the time from the falling edge of stby to the lock flag. The model drifts 30 MHz for 40 °C, the figure of the first schematic (design review, R17), because no drift has been measured on the present bias. With the RTL of commit 0991957 the bench gave these figures at tt:

| case | decisions | relock (µs) |
|---|---|---|
| 150 MHz at 25 °C, no drift | 325 | 2.35 |
| fine code 215 before sleep, 10 °C warmer on wake | 263 | 1.92 |
| fine code 40 before sleep, 10 °C cooler on wake | 229 | 1.68 |
| 150 MHz, warmed from −40 to 0 °C while asleep | 953 | 6.53 |
| 153 MHz, warmed from −40 to 0 °C while asleep | 689 | 4.67 |
| 147 MHz, cooled from 125 to 85 °C while asleep | 625 | 4.43 |
| 150 MHz, cooled from 125 to 85 °C while asleep | 683 | 4.73 |
| 153 MHz at 125 °C, dividers restarting 0.1 of a divided cycle early | 389 | 2.71 |
| 153 MHz at 125 °C, dividers restarting 0.1 of a divided cycle late | 389 | 2.71 |

The specification's relock limit of 2 µs is judged by the model bench. The logic bench only checks that the loop relocks without a new search, with the tail code moved by at most one step. Without drift the wakes took 2.35 to 2.71 µs, so the gear and lock criteria alone can miss the limit, depending on where the detector's limit cycle stands when the windows start. After 40 °C of drift the 4.4 to 6.5 µs agree with the 3.7 to 4.8 µs that the plan gives for 30 MHz of drift (R18), so the relock row depends on the drift that the present bias will show.
