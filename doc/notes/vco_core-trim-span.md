# Tail trim short of 2.7 times at slow

With 72 base units and 14-unit steps, code 15 drew 1.48 times the current of code 0 at slow (125 °C, coarse 0: 8.22 mA at code 0, 10.20 mA at code 4, 12.18 mA at code 15) and 1.54 times at coarse 63 (7.42, 9.43 and 11.40 mA), against the 2.7 times of the design review's R19. At tt it was 2.26 and at fast 2.71.

## Why the legs add little at slow

At slow the sg13_hv pair needs about 1.1 V gate to source at 6 mA a device, which leaves the tail node at 0.040 V (coarse 63) to 0.055 V (coarse 0) at code 15. The tail units are then deep in triode, where each carries a current in proportion to the tail node's voltage. The replica sets the line for one unit at the replica's own tail node, which sits at the pair's density near the middle codes. A leg added above that density pulls the tail node down and lowers the current of every unit already on, so the extra units (3.9 times as many at code 15 as at code 0) return only 1.5 times the current. The ceiling, about 12 mA at 1.14 V, is set by the pair, not by the width of the tail. A wider or stronger tail, or another replica ratio, would move every code by about the same factor in triode and leave the ratio where it is. A span of 2.7 at slow therefore needs code 0 at or below about 4.4 mA there.

## Swing over the codes that can lock

The loop can lock at a coarse code whose fine range reaches into 4.704 to 4.896 GHz. We ran the model bench's tail search deck (`tail_search` in `bench/tank.py`) at coarse 32 and fine 128 from the start code 4, as START does, and then held the chosen code through coarse codes on either side of each end of that range, at fine 0 (the low end of a code's range) and fine 255 (the high end). The swing and frequency were read over the last 5 ns of each 20 ns segment, and the ends of the lockable range were interpolated between the two codes read at each end. The swing is given over all four codes read, which lie on or just outside the range, except at fast, where the low end lies two codes past the codes read and its swing is extrapolated.

With the trim of 72 and 14 units (schematic, runs by hand on 46348bb):

| corner, temperature | tail code | coarse codes that can lock | swing a side over them (V) |
|---|---|---|---|
| slow, 125 °C | 5 | 2 to 19 | 0.506 to 0.558 |
| slow, 85 °C, START | 4 | 4 to 21 | 0.554 to 0.590 |
| slow, 85 °C, code 5 kept from 125 °C | 5 | 4 to 21 | 0.571 to 0.608 |
| tt, 25 °C | 2 | 15 to 35 | 0.546 to 0.563 |

At slow and 125 °C, coarse 0 at fine 0 runs at 4.915 GHz and coarse 21 at fine 255 at 4.688 GHz, so neither can lock. Coarse 32, where START trims the tail, runs at 4.549 GHz and cannot lock there, and coarse 63 at about 4.25 GHz is further still. The 0.39 V measured at slow and coarse 63 therefore concerns a code that never locks at that corner. At the codes that can lock the swing is higher than at coarse 32, because their frequency and so the tank's resistance are higher.

## Trim of 24 units plus 17-unit steps

The base group was cut from 72 to 24 units and the step raised from 14 to 17 units, so code 15 holds 279 units against 282 before and the largest current and its stress are not raised. The transmission gates of legs 2 and 3 were widened with their legs. The tank testbench (coarse 0, fine 128, code 4 for 30 ns, then code 0 and code 15, schematic) gives:

| corner | code 0 | code 4 | code 15 | code 15 over code 0 | swing at code 15 |
|---|---|---|---|---|---|
| slow, 125 °C | 4.06 mA | 9.15 mA | 12.34 mA | 3.04 | 0.638 V |
| tt, 25 °C | 3.00 mA | 8.69 mA | 17.83 mA | 5.9 | 0.864 V |
| fast, −40 °C | 2.65 mA | 9.40 mA | 22.84 mA | 8.6 | 0.966 V |

The search deck at every corner, as above, gives:

| corner, temperature | tail code | coarse codes that can lock | swing a side over them (V) | swing at coarse 32 (V) | swing settling, worst event (ns) |
|---|---|---|---|---|---|
| slow, 125 °C | 7 | 2 to 19 | 0.507 to 0.559 | 0.483 | 11.4 |
| slow, 85 °C, START | 4 | 4 to 21 | 0.497 to 0.532 | 0.482 | 12.5 |
| slow, 85 °C, code 7 kept from 125 °C | 7 | 4 to 21 | 0.572 to 0.609 | | |
| tt, 25 °C | 4 | 15 to 35 | 0.517 to 0.534 | 0.522 | 4.9 |
| tt, 65 °C | 4 | 13 to 33 | 0.513 to 0.530 | 0.515 | 5.8 |
| fast, −40 °C | 4 | 27 to 51 | 0.577 to 0.587 | 0.584 | 3.1 |
| fast, 0 °C | 4 | 25 to 49 | 0.568 to 0.579 | 0.576 | 3.3 |

The swing stays between 0.4 and 0.62 V at every code that can lock, at each corner's temperature and 40 °C away, so no second amplitude read after the band search is needed. The tt and fast corners now choose code 4 at both temperatures.

The model bench at slow (`bench/pll_bench.py model`, schematic, 20.2 CPU-minutes) with the renewed loop codes chose tail code 7 at 125 °C and kept it 40 °C away, with 0.483 and 0.557 V a side, the swing settled within 12.1 ns, a drift of −14.0 MHz for 40 °C, a band of 4.242 to 4.956 GHz, a smallest fine range of 2.56 local coarse steps and a restore of 13.3 ns. The loop codes (`make loop-codes`) are now tail code 4 at tt and fast and 7 at slow, with coarse 25, 10 and 38.

What the change costs:

- Codes 0 to 2 are below what any corner chooses, and code 0 does not keep the tank running at slow (the swing fell to 0.04 V within 12 ns at coarse 0). The search never reaches them from the start code, since a code that reads high at code 4 or above is followed by one at most 18% lower.
- The start code carries 92 units instead of 128. At slow and coarse 63 it starts the tank to 0.310 V at 8.32 mA, settled to 1% 19.6 ns after the kick, against 0.382 V at 9.43 mA in 14.1 ns before. START itself runs at coarse 32, where the kick settles in 11.4 ns at slow.
- Near the start code a step moves the current by up to 18%, against 11% before, so the chosen swing sits less centred in the detector's window. It is still smaller than the window's 1.24, so the search cannot step across it.

We did not widen the pair to raise the slow corner's ceiling, because its input loss grows with width (design note "Oscillator pair too wide for the hv device").

Runs, all schematic at the corner files' models and supply: the tank testbench from a copy that also includes `spice/clock_rail.sp` (needed by `cml_to_cmos`), with the three tail codes held for 30, 12 and 12 ns, and the search deck by hand with the segments listed above.
