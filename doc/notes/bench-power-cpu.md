# Power bench over its CPU budget

The power bench runs at tt alone and should take at most 5 CPU-minutes. It took 9.5 in the CI run of 8900500. Each deck writes its own CPU seconds to `cpu.txt`. Two runs of the bench by hand at tt (two versions of a converter with a standby enable that was not kept in the top, schematic) split as follows, the second on a more heavily loaded machine:

| part | first run | second run |
|---|---|---|
| tail search, tank deck with the amplitude detector, 91 ns to code 2 | 3.94 | 4.16 |
| locked deck, the whole top from the kick through the count and two measured periods, about 56 ns | 3.22 | 3.95 |
| standby deck | 0.28 | 0.32 |
| cell characterisation deck | 0.29 | 0.31 |
| synthesis and the gate-level run in Icarus | about 0.5 | about 0.5 |
| total | 8.23 | 9.28 |

The tail search and the locked deck are 87% of it in both runs. Both step at T/50, as every deck that feeds another does.

## What was tried and not kept

- **Count from the first div32 edge after release.** The locked deck waits 1.5 periods after the dividers' release before it counts one div32 period, and starting at the first edge would save about one period of the whole top. The first period after the preset is 6705.6 ps, against 6663.0 and 6665.4 ps for the following ones (locked deck at tt, schematic), because the tank and the dividers are still settling. The count stays where it was.
- **The search and the lock in one deck.** The search runs at the START codes (coarse 32, fine 128) and the lock at the logic's locked codes (coarse 24, fine 113 at tt). One deck would have to step the coarse code after the search and wait out its restore, about 12 ns at tt, which is as long as the locked deck's own lead from the kick. The whole top also costs about 30% more a nanosecond than the tank deck, so one deck would cost more than the two.
- **A longer time step.** From the loop and model benches' own trial, T/40 takes only 10% fewer time points and shifts the tank's frequency (design note "Loop and model benches cut towards the CI budget").

None of these cuts was kept. The search follows the logic's own steps and reads, and the locked deck holds the count and the two measured periods, so neither can be shortened without easing what they show. The same search at the same codes and corner runs in the model and loop benches, and sharing its result between benches would remove most of the overrun.

## Preset tail code

The loop bench now starts at preset codes from `make loop-codes`, and the model bench's tail search at the START codes fails when its code differs from the table's. The power bench takes its tail code from the same table, so it runs no search of its own, and the model bench's search checks that code in the same CI run.

## Noted on the way

The div32 periods alternate between 6663.0 and 6665.4 ps, one of each in a div64 period, since div64's stage loads every second div32 edge. The locked deck places the reference at one counted period, which is 1.2 ps from the mean, while the half low-gear step that it adds is 0.17 ps a period. Over the two measured periods the reference drifts up to 2.4 ps against the divider, which may be why the detector held one decision through them. The power figures do not depend on it, since the proportional halves draw almost nothing, but a count over a whole div64 period would place the reference better.
