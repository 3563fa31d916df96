# tspc_div2: the dividers restart a few cycles after the release, and the model restarts with them

The logic used to write a divider preset state (register 0x11, reset value 2) so that the first div32 edge after a release would land within half an oscillator cycle of the reference edge a whole divided cycle later. No circuit received it. `pll_top` has only div_rst, and every `tspc_div2` stage resets to out low, so the first rising d2 edge that the chain takes after the release ripples through every stage at once and div32 rises a few cycles after the release. The OpenVAF model and the logic bench stood the divided phase at the preset state with a fixed 0.5 ns restart, so their relocks started about 4 cycles (0.9 ns) from where the transistors start.

The first edge also depends on where the release falls in the d2 period. d2 runs free from cml_div2, so the chain restarts on d2's grid and the first edge spreads over two oscillator cycles. No preset of the TSPC stages could hold it within half a cycle of a reference edge at every release, and the corners add another 2.5 cycles between them.

## Fix

Register 0x11 is withdrawn, and the model and the logic bench restart the dividers as the transistors do. The first div32 edge comes `restart` plus the restart phase oscillator cycles after the release, where the restart phase (0 to 2 cycles) is the release's place in the d2 period counted from the latest release that the chain still takes at its earliest. The restart bench (`python3 bench/pll_bench.py restart`) releases `pll_top` on transistors eight times, a quarter cycle further into the d2 period each time, places each first edge and the next d2 edge on the tank's interpolated cycle count, and fits the restart and the setup before a d2 edge. `make restart-table` writes the tt fit into the logic bench's tables, and `make model-runs` fits it at its corner for the OpenVAF model.

| corner | first div32 edge after the release (cycles) | restart | setup before a d2 edge | worst error of the fit |
|---|---|---|---|---|
| tt | 3.83 to 5.41 | 3.56 | 0.64 | 0.15 |
| slow | 5.34 to 6.65 | 5.01 | 1.10 | 0.33 |
| fast | 3.14 to 4.71 | 2.87 | 0.46 | 0.15 |

(bench restart by hand on c8a256c, schematic, 2.6, 2.7 and 2.8 CPU-minutes.) The worst errors sit at the release nearest the setup, where stage 1 resolves its first clock more slowly, as in the design note "tspc_div2: the first edge after the release depends on the release's phase". The row `divider_restart` holds every release's error within half a cycle.

## Consequence for the relock

The first edge lands 3 to 7 cycles after the reference edge that releases the chain, and acquisition pulls that in on every wake. In the logic bench (RTL and model, tables at tt, restart 3.562 cycles, by hand on c8a256c) every counted wake then takes 2.67 to 3.49 µs against 1.92 µs with the preset state the circuit never had, and stays a listed miss; a release moved a tenth of a divided cycle early relocks in 1.46 µs. The two saturation cases at the end codes go to ERROR, because the pull-in after the search carries the fine code past its end before the coarse code can step. The relock row stays pending. A release placed to cancel the restart, or a chain that restarts from a state chosen by the logic with cml_div2 held too, would recover it; neither is built.

## Bench

The restart bench first released the chain four times, 4 ns plus half an oscillator cycle apart. 4 ns is not a whole number of d2 periods, so the releases stepped back about 0.3 cycles each and covered only 0.9 of the two-cycle d2 period, not the whole period its description claimed. The releases are now spaced by a whole number of d2 periods at the corner's frequency plus a quarter cycle, and the bench measures each release's place against the next d2 edge rather than trusting the spacing.
