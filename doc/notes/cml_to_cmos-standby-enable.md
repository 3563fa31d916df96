# cml_to_cmos: off in standby, and its output on a rail of its own

The self-biased squaring inverter draws 50 to 80 uA whenever the block has a supply, standby included. The block has no enable pin, and its ports are kept because the tank decks instantiate it as it is. Its bias leg in the bias block is switched by en, so ib flows only while en is high. A half-size copy of the ib diode pulls a weak PMOS load low while ib flows, and that node, inverted, enables the block. In standby a footer under the squaring NMOS is off and a small PMOS holds sq and g high, so the block draws leakage only.

## Attempts

- The first enable cut the squaring inverter with a header and held sq and g at ground. At wake the amplifier output falls from near vdd to its operating level and pulled g through the coupling capacitor to −0.49 V, 1.70 V from the rail on XM8 (stress bench, fast, 1.8 ns after wake, schematic). g is now held at the rail in standby, where that edge leaves it well inside the rails.
- The converter was first put on the shared clock rail as a whole. Its amplifier's 0.5 mA pulled that rail to 0.997 V at slow and the TSPC chain stopped dividing (divider testbench, slow, schematic). The amplifier now keeps vdd, and only the squaring inverter and the output run from the block's own clock_rail instance.
- The enable node first switched with a fast edge and reached 1.271 V on the enable inverter at wake (stress bench, fast). 25 fF on onb slows it.

In standby the block draws 0.006 uA at tt, 0.11 uA at slow and under 0.01 uA at fast (divider testbench, wake case, schematic). After en rises, the converter's output periods are within 2% of two input periods for good after 14.2 ns at tt, 17.4 ns at slow and 12.1 ns at fast, so the worst corner is slow. The settling is set by the bias legs and the divider's clock bias, not by the rails. While running, the block with its own rail draws 1.01 mA at tt and 1.37 mA at fast, against 0.53 mA before, most of the rise being the rail's bleed.

The input pair still sees the divider's outputs, which rise to 1.34 V at fast (see the note on the divider's clock gates).

## Not kept in the top

The footer and the hold of sq were taken out with the clock rail (CI run of a821e92) and did not come back with it. The footer weakened the squaring inverter on its rail so much that stage 1 divided by three at slow (design note "cml_to_cmos: output on its own rail too weak for stage 1 at slow"). The output rail and the `on` node that enables it are back, so the converter draws from the rail's PMOS diode in standby, a few uA, but has no enable of its own.

## An enable on vdd, not kept

A later enable kept the whole converter on vdd. A footer under the squaring NMOS and small PMOS holds on sq and amp switched from a copy of en delayed by about 5.5 ns, and g followed sq through the bias resistor, so the output sat low in standby. The delay let the 0.4 V rise of amp at the entry reach g while g still sat near its trip point. Holding g from en directly took it to 1.458 V at fast (stress bench, schematic). On the divider testbench at tt the converter drew 1.1 nA in standby and 0.53 mA running, its periods settled within 2% 14.2 ns after en, and the chain divided by 32 and 64 after the wake. The power bench at tt read 0.0000 mW for the dividers in standby and 0.123 mW for the whole IP (schematic). The enable's own devices still read 1.2601 to 1.2656 V at fast (stress bench, schematic).

It was built on the converter as it stood before its output moved onto its own rail again, and it was not merged with that version, whose squaring inverter has no footer so that stage 1 keeps enough clock swing at slow (design note "cml_to_cmos: output on its own rail too weak for stage 1 at slow"). A footer on the rail version needs the squaring stage twice as wide, checked in the whole top at slow.
