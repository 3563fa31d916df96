# Relock misses 2 µs on the oscillator's restart phase

With the predicted shift and settled exits in every gear, the logic bench at tt (model, measured straight drift, restart phase stepped over a whole oscillator cycle) relocked in 1.28 to 2.18 µs. The cases over 2 µs had restart phases of a quarter to three eighths of a cycle (52 to 78 ps), for example `wake_cooled_40_return` (2.13 µs) and `wake_warmed_40_153` (2.18 µs). Their predictions were exact within 1 LSB. The first two windows of ACQUIRE failed the run bound while the acquisition unit pulled the phase in and the integral wound up on it, so ACQUIRE took four windows instead of two.

We tried letting ACQUIRE leave after one settled window on a wake. The worst relock rose to 6.5 µs and `wake_no_drift` took 5.1 µs, because a window can meet the criterion while the integral is still swinging, and MIDDLE inherits a mean several LSB off that its 1/8 LSB step pulls in with long runs, until the long imbalance sends the loop back to ACQUIRE. That change was not kept.

What was kept is a hold of the integral in the first cycles of ACQUIRE after a wake. The proportional unit alone pulls the restart phase in, about 6 ps a decision, until the first decision reversal or 8 cycles, and the windows start when the hold ends. The prediction's error is small beside the half unit (4.2 MHz), so the phase still crosses. With the hold the relocks on the measured drift took 1.23 to 1.71 µs, and the eight restart phases of `wake_restart_sweep` 1.70 µs at worst.

Running the code-window check beside the middle gear, instead of before the ACQUIRE exit, saves up to nine cycles. With the hold, the worst relock on the measured drift was 1.99 µs with the check before the exit and 1.71 µs with it beside the middle gear. It is kept, and the stretch of 1 µs is not met.
