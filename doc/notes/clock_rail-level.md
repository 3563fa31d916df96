# clock_rail: a rail below vdd for the first TSPC stages and the converter output

At the fast corner the supply is itself the thin-oxide limit, so any full-swing node that crosses a rail counts against it. We measured a lone kit inverter first (`inverter_tb.sp`, fast, schematic). Driven through two kit inverters from a 2.4 GHz clock, its output reached 1.313 V and −45 mV with a fan-out of four and 2 fF, and 1.374 V and −89 mV with a fan-out of one. The largest spread across its own devices was 1.377 V. The input overshoots as well, so the gate and the drain go past opposite rails at the same moment.

The same deck with the three inverters on a supply 0.1 V below vdd still gave 1.281 V across the devices (1.219 V at tt). A kit cell needs its supply about 0.15 V below vdd at the fast corner, not 0.1 V.

## First cuts

We first put every divider block on a supply 0.15 V below vdd (copy of the divider testbench with ideal supplies, slow). At 0.35 V of swing a side the converter output stopped switching (it stayed between 0.25 and 0.63 V), and with only cml_div2 lowered the latches stopped dividing at the same swing. The CML blocks need vdd for headroom, so only the full-swing stages moved.

The converter was then put on the shared rail as a whole. Its amplifier's 0.5 mA pulled the rail to 0.997 V at slow (divider testbench), and the TSPC chain no longer divided. The converter now keeps vdd for its amplifier and has its own rail instance for the squaring inverter and the output.

A bleed through a resistor gives a drop that follows vdd only. The bleed was first a saturated NMOS alone, whose current is largest at ff, cold and 1.26 V, so the drop is largest at the fast corner, where the edges overshoot most, and smallest at the slow corner, where stage 1 needs the headroom.

## Standby

With its bleed off, the first rail returned to vdd in standby, while the detector still ran from it. The reference keeps clocking the detector in standby, and there its latch gate's stack node reached 1.409 V again (stress bench, fast, 45 ns, schematic). The rail's resistor now has a PMOS header, and a PMOS diode holds the rail about a threshold below vdd while the header is off. en reaches the header's inverter through about 8 ns of RC, since with 1.7 ns a 30 ps edge on en still kicked that inverter's output 2 mV past vdd (stress bench, fast).

The bleed's gate first followed the slowed enable while its current depended on that gate, so the rail crept down for some 30 ns after wake. A triode switch with a 2.4 kohm resistor removed the creep, but its drop no longer fell at the slow corner. The rail sat at 0.969 V there and the chain miscounted, div64 spanning 96 input cycles (divider testbench, slow, schematic), so the saturated bleed came back. The logic releases the dividers about 0.1 us after wake, well after the rail has settled.

## Result

The shared rail, now feeding TSPC stages 1 to 3, sat at 1.007 V at tt, 1.001 V at slow and 1.017 V at fast with that bleed, which drew 0.49, 0.27 and 0.77 mA (divider testbench, schematic). Each of the two instances therefore adds about 0.6 mW at tt. It draws 0.002 uA in standby. After wake it is within 5 mV of its level after 7.1 ns at tt, 30 ns at slow and 27 ns at fast.

## Back in the top

The rail was taken out of the top once, because the chain on it divided wrongly in the loop bench's transistor run at slow (CI run of a821e92, schematic). The cause was the converter's squaring inverter on its own rail (design note "cml_to_cmos: output on its own rail too weak for stage 1 at slow"), not the rail's level or bleed, so both instances are back. In the short top deck at slow the shared rail sat between 0.996 and 1.025 V after the release and the converter's rail at 1.009 V.

The enable inverter of the rail (xmenn, xmenp) and the header are on vdd and read 1.260 V at fast, at the limit, since their gate or drain sits at vdd itself (stress bench, fast, schematic).

With slow transistors at 1.14 V in the cold this rail fell to 0.94 V and stage 1 divided by three. A second bleed with its gate on a divider a little above threshold now carries most of the drop and keeps the rail above 1.03 V there (design note "clock_rail: stage 1 divides by three with slow transistors at 1.14 V in the cold").
