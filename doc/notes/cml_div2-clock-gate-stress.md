# cml_div2: clock gates and outputs above the oxide limit at tail code 15

The stress bench runs the analog top at tail code 15, the largest the logic can load. At the fast corner the tank then swings about 0.9 V a side, and with the coupling ratio near 0.55 the clock gates, idling at 0.85 V, peak at 1.355 V against a grounded bulk (stress bench, fast, schematic). The note on the clock input sized that ratio for 0.62 V of swing. The latch outputs also rise above vdd, to 1.31 to 1.35 V, while the tank starts after wake and in the settled cycle, and they carry that level to the converter's input pair (1.340 V gate to bulk).

This is not mended. A lower coupling ratio or a lower gate bias cuts the clock swing at the slow corner's smallest tank swing, where the divider must still divide, so either needs the divider testbench at slow with 0.48 V a side and the stress bench at fast together. Moving the whole divider to the clock rail was tried (copy of the divider testbench, slow, supplies 0.15 V below vdd) and the latches stopped dividing at 0.35 V a side.

The block draws 0.97 uA at tt and 1.8 uA at slow in standby (divider testbench, wake case, schematic), since its bias leg is off and every current in it is mirrored from ib. It needs no enable of its own.
