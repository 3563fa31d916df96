# Transistor loop deck runs 13.6 MHz below the tank deck

The first `signoff run` at tt chose coarse code 26 and, from the tank deck, fine code 211 for 4.8 GHz. The free-running count in the transistor loop deck, at the same codes, the same trap method and the same 4.17 ps step, measured 4.786 GHz from the div32 edges, 13.6 MHz (about one coarse step) low, and asked for fine code 302. The loop bench stopped there, before the settling and step runs.

The two decks start differently. In the tank deck every control line is a source already at its code in the operating point. In the loop deck the lines come from the logic through dac bridges, which sit at 0 V in the operating point (see rtl-cosim-operating-point.md), so the operating point has every coarse cell off and the tail trim at zero, and the cells switch on only at the start of the transient. The coarse bank's gate rail and the floating nodes of its off cells, which the 100 nA bleed discharges, then settle over more than 100 ns: the loop deck's frequency was still falling by about 0.3 MHz every 5 ns at 75 ns, while the tank deck had settled to within 0.1 MHz by 35 ns from its own start.

This is the offset between decks that the design review feared (R3), from start-up history rather than the time step. The fix is not done: the loop deck must start from an operating point with the codes applied (for example by holding each control line's analog node at its code until the logic has loaded it), the count must come after the bank has settled, and the bank's settling itself needs a shorter time constant. Until then the rows lock_typical and lock_typical_transistors stay on the pending list.

A second run at tt, with the coarse and tail lines driven from sources at their codes in the transistor deck (the fine code and the gear selects still from the logic), brought the count to within 4.77 MHz of the tank deck and to fine code 179, so the bench went on to its settling and step runs. That change is not in the bench yet. The settling run of that attempt then drifted from 27 to 53 ps over 320 cycles with every decision up: its preset came from the mean LSB between fine codes 0 and 255, while the model oscillator adds its fitted per-bit weights, which at code 211 give about 0.2 MHz less, and the low-gear integral step of 1/256 LSB needs several hundred decisions to take that out. The preset of the settling run must come from the model's own frequency formula.

In the same attempt the +10 ps and −10 ps step runs started at +75 and +55 ps instead: the first div32 period after the dividers are released holds 33 oscillator cycles, not 32, and the step runs placed the reference on that first edge. Both runs then saw every decision up and fell at 0.46 ps a cycle, so neither the sign check nor the correction rate meant anything. The reference must be placed on the edges after the first full period. Every later period held exactly 32 cycles.

## Resolution

The transistor decks now start from an operating point with their codes applied. Every line that does not move during the run is a source at its code, and the logic prints the levels of those lines at its start so that the bench can compare them with the sources. Only f0 and f1 are bridged, since the fine code is chosen of the form 4k+1 and a short low-gear run dithers it by one code at most. The reference is held low during the free-running count, so the logic and the detector stay idle, and each step deck then places its reference from its own divider edges, at the counted period, by stopping the transient, altering the source and resuming. The first divider period after release is left out of the count. The settling run takes its preset from the model's own per-bit frequency formula.

The count and the tank deck still disagree by about 1 MHz at tt (0.90 MHz at coarse 17, fine 117, and 1.03 MHz at coarse 25, fine 125, in two loop bench runs by hand, schematic). Both decks are still settling when they are compared: the fit deck starts from a current kick and its reference reads fall by about 0.8 MHz over its 140 ns, while the transistor deck starts from an initial condition on the tank and its frequency rises by about 0.5 MHz between 20 and 100 ns (the tank amplitude settling over about 100 ns, see bias-pinning-impedance.md). The 0.1 MHz that the plan expects is therefore not met yet, and the figure is printed by the loop bench as `deck_agreement_plus_mhz` and `deck_agreement_minus_mhz`. The step runs do not depend on it, because each takes its reference period from its own count.
