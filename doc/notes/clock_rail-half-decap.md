# clock_rail: half the decoupling doubled the dip at the release

The rail's own time constant (250 Ω and 15 pF, about 3.75 ns) kept it more than 0.2 mV from its running level for 13 ns after the dividers' release at fast, so we first halved the decoupling to 7.5 pF. The same change put the dummy of the stages' current on an rhigh resistor (see "clock_rail: the rail stepped at the dividers' release").

We ran the release testbench (`rail_release_tb.sp`, by hand on the working tree after bf1605b with 7.5 pF, schematic) at slow, tt and fast.

| corner | step at the release | within 0.2 mV | ripple (peak to peak) | first div32 edge against the settled ones |
|---|---|---|---|---|
| slow | −0.64 mV | 8.9 ns, 10.9 ns in the wake case | 3.2 mV | 3.6 ps late, 25 ps late in the wake case |
| tt | −0.94 mV | 7.7 ns | 4.2 mV | within 0.5 ps |
| fast | +2.0 mV | 7.1 ns | 5.4 mV | 2.2 ps early |

The steps were small, yet the rail still needed about 9 ns at slow. The rail dips by 4.7 mV within 0.25 ns of the release at slow, against 2.5 mV with 15 pF in the rail as now, before any step from the dummy. The stages' reset inverters and internal nodes take their charge from the rail as reset ends, and on half the capacitance that charge makes twice the dip. The ripple doubled as well (1.6, 2.1 and 2.7 mV at slow, tt and fast with 15 pF). In the slow wake case the first div32 edge came 25 ps late, against 0.2 ps with 15 pF. That case's release falls where the first edge's delay rises steeply with the release's phase (design note "tspc_div2: the first edge after the release depends on the release's phase"), so a deeper dip there moves the first edge most.

The decoupling was kept at 15 pF, and the time constant was shortened on the resistor side instead.
