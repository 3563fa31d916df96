The first LSB cell was sized with a 40 µm rhigh bias resistor on each varactor gate, to keep the tank loss low. Its step came out at 0.090 fF a side instead of the 0.13 fF needed for 0.15 MHz (driven 4.8 GHz sine of 0.53 V around vdd, tt, schematic).

The r3_cmc model of rhigh carries area and perimeter capacitance to the substrate at both ends, about 1 fF at each end of a 0.5 µm by 20 µm body and twice that at 40 µm. Beside a 2.1 fF MIM and a 0.6 to 1.1 fF varactor this is a large padding capacitor, so it lowers the coupling ratio and the step.

We shortened the LSB resistor to 20 µm (about 60 kΩ), which gives 0.131 fF a side. The low-gear proportional half uses the same cell with a 27 µm resistor, and the extra capacitance trims its step to 0.115 fF (0.125 MHz). Any change of the resistor geometry, or of its layout parasitics, moves both steps and must be followed by a new run of the varactor testbench.
