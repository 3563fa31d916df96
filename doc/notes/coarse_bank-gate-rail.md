# Gate rail sagged to 0.85 V

The bank's gate rail is an rppd from vdd with a sink copied from the pinning diode. In the first cut the sink and the bleed sinks were 0.5 µm and 1 µm long copies of a 0.5 µm diode that runs in weak inversion (vpin about 0.31 V). With their drains near 1 V, drain-induced barrier lowering made the sink carry 7 µA instead of 4 µA and each bleed sink 230 nA instead of 100 nA. The followers feeding those bleeds also draw from the rail, so the rail sat at 0.85 V, the switches saw 0.85 V of gate drive, and at code 63 the tank did not start.

The pinning diode, followers, sinks and bleeds now use 2 µm and longer channels, and the rail resistor was cut to about 5 kΩ. The operating point gives 1.10 V on the rail with every cell on. With every cell off the followers draw about 20 µA more and the rail falls to about 1.0 V, which only matters for an off cell's follower drain.

The followers have since moved to their own supply, so the rail carries only its sink and the drivers. Its resistor is now about 8 kΩ to keep it near 0.1 V below vdd (1.075 V at tt, 1.017 V at slow, 1.126 V at fast, schematic, restore testbench). Each switch gate now ramps through rhigh and draws its charge from the rail, so the rail has 2.4 pF of cap_cmim, and it droops 17 to 23 mV while a cell switches.
