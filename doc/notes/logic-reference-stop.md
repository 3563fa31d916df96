# Stopped reference and the count that confirms a return

The logic runs from the reference, so a stopped reference used to stop the lock monitor's window timer while div64 went on counting. In the logic bench at tt a 0.5 µs stop in lock put about 37 counts on the window, the loop searched again for about 60 µs, and the lock flag stayed high through the stop (design review, R37). A stop of 4 to 16 edges put the count 2 off without being a stop the logic could see (R43).

We added a watchdog in the div64 domain (`reference_watchdog`), a RETURN state that presets and releases the dividers before ACQUIRE, the rule that only a second count miss searches, and a confirming count on every path into LOCKED. The design is described in the logic notes under "Stopped reference".

## Failures met on the way

All runs below are `python3 bench/logic.py` (model, tt tables of commit 9e92597) on the working tree before commit 5a09d0e.

- The short confirming window first waited behind the monitor window that had been running when the loop went to sleep. That window only ends after its full length, so every wake relocked in 9.7 to 13.1 µs and 31 cases failed. The window under way is now closed on entering WAKE and RETURN (`count_abort`) and reported as discarded.
- A coarse step in ACQUIRE voided the short window, as it voids a monitor window, and the lock flag then waited for a full window. Three wakes on the measured curve relocked in 2.30, 8.17 and 8.46 µs. The short window has a tolerance of 2 in 64 counts, far wider than the 0.15 count a coarse step moves it, so it now has its own clean flag that only leaving the closed states clears.
- RETURN left the monitor window running, so after a first miss the fresh window started only once that stale window had ended. Stops of 30 and 56 ns in phase relocked in 19.4 and 19.6 µs. RETURN now closes the window too, and the same stops relock in 10.6 and 11.2 µs.

## Figures

Logic bench at commit 5a09d0e (model, tt tables of commit 9e92597): failures 0, listed misses 6, relock_worst_us 1.86, cold_lock_worst_us 64.66, 0.94 CPU-minutes.

| stop | from lock, in phase | from lock, half a period off | in SEARCH, lock after enable |
|---|---|---|---|
| 15 ns | flag kept, no relock needed | flag down after 873 ns, relock 2.16 µs | 60.77 µs |
| 30 ns | flag down after 3.36 µs (count miss), relock 10.56 µs | flag down after 1.52 µs, relock 2.72 µs | 60.79 µs |
| 56 ns | flag down after 4.00 µs (count miss), relock 11.19 µs | flag down after 1.54 µs, relock 2.88 µs | 67.73 µs |
| 100 ns | flag down after 133 ns, relock 1.38 µs | flag down after 120 ns, relock 1.36 µs | 55.21 µs |
| 500 ns | flag down after 120 ns, relock 1.35 µs | flag down after 107 ns, relock 1.35 µs | 62.51 µs |

Relock times are counted from the return of the reference, flag times from the first missing edge. No case searched or raised the error flag. A reference returning at 75 or 100 MHz after a 0.5 µs stop never raised the flag and ended in ERROR with the cause "search failed" (9714 and 9718 reference cycles later). A 10 MHz reference ended in ERROR with the cause "reference" 148.6 µs after enable.

## What is left

- A stop the watchdog cannot see (below about 80 ns) that resumes out of phase keeps the lock flag high for 0.9 to 1.5 µs, until the imbalance over 128 decisions takes the loop to RETURN.
- After an unseen stop in phase the flag stays down until a full window has cleared the miss, about 11 µs.
- The watchdog has only been run in the model at tt. Its trip time of 8 div64 periods scales with the oscillator, about 94 to 116 ns from 85 to 69 MHz at div64.
