# Transistor run drifted after the first TSPC stages moved onto the clock rail

With TSPC stages 1 to 3 on `clock_rail`, the loop bench at tt (coarse 24, fine 97, tail code 2, schematic) read one bad cycle. Both steps ran the same way: the +10 ps step corrected from 10.95 to −0.38 ps in ten cycles, and the −10 ps step ran away from −9.08 to −17.42 ps, with every count right. The count of tank edges inside the two counted divider periods gave 4799.43 MHz, but the divider edges themselves spanned 64 cycles at 4798.95 MHz, so `deck_agreement_mhz` read 0.506 against 0.017 before.

The divider edges drifted against the tank by about 0.7 ps a period during the count. The dividers were released at the end of the 12 ns lead, and only then did the first stages start to draw their switching current from the rail, whose 250 Ω and 15 pF settle with about 4 ns. The count started 10 ns after the release, while the rail was still moving and with it the stages' delay. The reference was placed at the counted period, so once the rail had settled the divider ran 0.5 MHz faster than the reference and both steps drifted by about 1 ps a cycle.

We first released the dividers 1 ns after the kick, so that the rail would settle while the tank started. At tt that cleared the bad cycle (deck agreement 0.070 MHz, no bad cycle), but at slow a stage fell into dividing by three while the tank's swing was still building, and the count read a 100.08 MHz reference (CI run of bd241b0, bench loop, slow, schematic). The logic never releases the dividers before the swing has settled, so that start was not kept. With the release after the lead again and the count 3.5 periods after it, the slow corner's transistor deck placed its reference at a 4.994 ns period, 200 MHz, so the chain divided by 24 there (CI run of a821e92, bench loop, slow, schematic), although the divider testbench at slow counts right at 4.8 GHz with 0.48 V a side.

The TSPC stages, the converter and the top are back as they were before the rail (the rail block stays in `spice/` unwired), and the loop bench counts as before. The stress bench's figures for the TSPC stages return to those before the mends. Why the chain on the rail miscounts in the whole top at slow, where its testbench does not, is not found yet: the converter's output on its own rail into a first stage on the shared rail, and the swing of the tail code the slow corner chooses, are the differences to try first.
