# Noise: kicks read after the tank settles

The impulse sensitivity comes from 20 fC charge kicks into the tank of one deck, each read as the step it leaves in the zero crossings of the differential tank voltage. The first version placed 24 kicks 3.6 cycles apart and read each one 1 to 3.6 cycles after it. At slow a kick keeps moving the phase for more than 20 cycles, because the amplitude it disturbs recovers slowly and moves the frequency on the way, so those reads were not the settled step.

We now place six kicks 21 5/6 cycles apart (4.55 ns at slow), which puts them at six even phases of the cycle, after a 20 ns lead. The fit of the crossings from shortly before the first kick to one spacing after the last has:

- a fourth-order polynomial in the crossing count for the slow drift,
- one step a kick, which is the settled step that the sensitivity uses,
- one decaying term a kick, with one time constant for all, chosen from a grid of 0.4 to 4 ns by the smallest residual.

Two checks are printed. The settled share is the largest decaying term left when the next kick comes, against the steps' rms. The late read fits the steps again from the last 30% of every interval alone, where the phase has settled, and prints the largest change of a step.

| run (bench noise at slow, schematic) | kicks, spacing (cycles), lead | decay (ns) | rms, DC term (rad/pC) | late read (mrad) |
|---|---|---|---|---|
| 60c7c74 | 6, 29 5/6, 20 ns | 2.1 | 0.719, 0.022 | 0.81 |
| e626897 | 6, 25 5/6, 20 ns | 2.1 | 0.713, 0.020 | 0.92 |
| 528b99a | 6, 25 5/6, 16 ns | 2.9 | 0.744, 0.064 | 5.12 |
| 713bf5b and f191faf | 6, 21 5/6, 20 ns | 2.3 | 0.720, 0.021 | 1.04 |

The steps are about 14 mrad rms, so the kept layout reads each settled step to about 1 mrad, and its largest decaying term left at the next kick was 0.098 of the steps' rms. The 16 ns lead was not kept, because the frequency still drifts by about 0.1 MHz a nanosecond there and the fit then traded the decaying terms with the drift. Six kicks carry a Fourier fit with two harmonics, whose error at the kicks was 0.014 rad/pC in the kept run.

Held steps of the control lines fitted together with the kicks were tried first (53e617a). The kicks' decaying terms then traded with the lines' frequency ramps and the late read moved by 9.5 mrad, so the kicks are now fitted on their own stretch, which ends where the line steps begin.
