# tspc_div2: floating nodes pushed past the rails

Node x floats low while the clock is high once qb has fallen. At the fast corner qb's fall pushed it to −0.18 V and the clock's fall to −0.29 V, 1.55 V drain to bulk on XM2 in all five stages (stress bench, fast, schematic). Most of it is the channel charge of XM3 as it turns off with x at ground. The other stack nodes float as well. s2 sat near −0.22 V while the clock was low, s1 rose 0.21 V above the supply while qb and the clock were high, and x also rose about 0.1 V above the supply while the clock ran in reset.

## Attempts

- A keeper from x to ground through two 0.3 um NMOS on the clock and y. At the clock's rising edge it pulled x down while y was still discharging, y stopped at 0.55 V and stage 1 no longer divided (copy of the divider testbench, fast, schematic). Not kept.
- XM3 moved below the reset device, and 2 or 3 fF on x. The dip became −0.12 and −0.10 V (same deck).
- A half-size dummy NMOS on x driven by out, which rises as qb falls, with 2 fF. The dip became −0.04 V (same deck).

These fixes alone still leave about 1.37 V across the stage on vdd, since the clock and y overshoot like any kit cell (see the note on the clock rail). The stages were moved to the clock rail, about 0.15 V below vdd.

On the rail at the slow corner (about 1.0 V) stage 1 divided by three at 0.42 V of tank swing a side, since the pull-up stack could not charge x and its capacitor within half a cycle. XM1 and XM2 are now 2 um wide, and stage 1 divides by two at 0.48 V a side (copy of the divider testbench, slow, schematic).

The stress bench then showed the rest. s2 dipped to −0.25 V (1.32 V on XM6), so s2 and s1 have 2 fF each. Reset starting pulled x to −0.125 V through XM4's channel, so x has a second dummy, driven by the stage's own copy of rst. A dummy driven by rst itself put rst's 1.26 V on its gate against x at −0.05 V (1.31 V), so it was moved to rst_r.

## Stages on the rail and the detector

With all five stages on the rail, the detector's flip point against the div32 edge moved from −24.1 ps to −48.6 ps at tt (the loop bench's threshold deck run by hand, once as it is and once with its two TSPC stages on a clock rail, schematic). The threshold deck places its stages on vdd, and the loop bench's transistor runs step ±10 ps about the threshold it finds, so a top with the div32 stage on the rail would be judged against the wrong threshold. Stages 4 and 5, which make div32 and div64, are back on vdd, as in that deck. Only stages 1 to 3 run from the rail.

## Result

With these changes the worst device of stages 1 to 3, on the rail, is 1.260 V at tt, 1.212 V at slow and 1.271 V at fast, and that of stages 4 and 5, on vdd, is 1.358, 1.275 and 1.431 V (stress bench, schematic), against 1.47, 1.40 and 1.55 V before. On vdd s1 still rises about 0.17 V above the supply at fast. The chain divides by 32 and 64 in every case of the divider testbench at tt and fast. At slow it divides at 4.4 and 4.8 GHz, 0.48 V a side included, but no longer at 5.2 GHz (div64 counted 96), above the 4.96 GHz that the banks reach at slow. The first div32 edge after release comes 4.9 input cycles after rst falls at tt, against 3.6 before, since the first stages are slower on the rail (divider testbench, schematic).

## What is left

rst arrives from the logic at vdd. While the clock runs in reset, x couples into rst_b through XM4 and XM11 and dips it by 4 to 6 mV, so the reset inverter's NMOS reads 1.264 to 1.266 V gate to drain at fast. 10 fF on rst_b did not remove it. A kit inv_4 in its place cut the dip to 2 mV but delayed rst_r so much that the dummy no longer cancelled XM4's charge (x at −0.114 V, 1.324 V on XM2), so it was not kept. The cure is a reset that arrives at the rail's level.

## Back in the top

These mends were taken out once, because with them the chain divided wrongly in the loop bench's transistor run at slow (CI run of a821e92, schematic). The cause was the converter's output stage, not these stages (design note "cml_to_cmos: output on its own rail too weak for stage 1 at slow"), so stages 1 to 3 are on the rail again with the mends above. With the mended converter their worst device is 1.256 V at tt (XM6 of stage 1, s2 at −0.214 V), 1.154 V at slow and 1.264 V at fast, where it is the reset inverter of stages 1 and 3 as described above. Stages 4 and 5 on vdd read 1.358, 1.275 and 1.431 V (stress bench at each corner by hand on 35557c1, schematic).
