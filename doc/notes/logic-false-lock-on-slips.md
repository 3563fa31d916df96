# The lock flag rises while the detector slips cycles

In the logic bench at tt (model tables from the tuning bench), the loop was locked at 147 MHz and 125 °C, put in standby, and woken after the reference had stepped to 153 MHz (case `ref_step_in_standby`). WAKE went to ACQUIRE with the held codes, about 190 MHz below the new target. The detector then slipped a cycle about every 26 reference cycles, in runs of 13 and 14 equal decisions, so each 32-decision window was close to balanced. The gears shifted and the lock flag rose 1.48 µs after wake, while the divided count was 20 short in 512 reference cycles. The div64 monitor in LOCKED later sent the loop to SEARCH, and it locked at the right frequency 70.7 µs after wake.

The decision windows could not tell a slipping loop from a locked one. A div64 count before the flag would take one count window (about 7 µs), more than the relock budget allows. We instead look at the runs of equal decisions:

- A slip at an offset Δ gives runs of about 16·f_ref/Δ decisions, which stay above 8 for every Δ below about 290 MHz. The reference range (192 MHz at the oscillator) and 40 °C of drift (30 MHz) stay below that.
- A settled loop in acquisition gear (proportional unit 8 MHz, integral step 2 LSB) or in low gear (0.25 MHz, 1/256 LSB) reverses within a few decisions. Over every case of the bench the bound rejected no lock window in LOCKED. In ACQUIRE it rejected only windows in which a pull-in was still ending, whose mean is not yet a settled code.
- In middle gear (0.25 MHz, 1/8 LSB) the integral pulls in the residue of ACQUIRE with runs of up to about 24 decisions in windows that meet the imbalance criterion, as long as a slip's, so the MIDDLE criterion is left as it was.

The settle criterion of ACQUIRE and the lock criterion of LOCKED now reject a window that holds a run of more than 8 equal decisions. The count-based loss of lock is unchanged. In `ref_step_in_standby` the loop now stays in ACQUIRE without a lock flag until the 4096-decision limit, searches again and locks at the right frequency 78.4 µs after wake, with the count within 1 over 512 cycles.

| case | decisions from wake to lock, before | after |
|---|---|---|
| `wake_no_drift` | 325 | 325 |
| `wake_near_fine_top` | 263 | 263 |
| `wake_near_fine_bottom` | 261 | 229 |
| `wake_warmed_40` | 953 | 953 |
| `wake_cooled_40` | 681 | 683 |
| `wake_release_early`, `wake_release_late` | 357 | 389 |

The relock after a true wake is not slowed beyond one window, because a settled loop rarely has a run long enough to reject its window. The cases run in sequence from the state the case before left, so a differing earlier case moves the phase of the windows by a few decisions.

The design review later asked for a settled exit from every gear (R25), so MIDDLE now also rejects a window with a run of more than 8. Its first window after ACQUIRE usually fails the bound while the small proportional unit takes over the phase, which costs about one window on every relock. The lock flag now rises after one window in LOCKED (R29).
