# amp_det: standby current through the gain stage

The first cut drew 34 µA from vdd in standby (amplitude detector testbench, tt, schematic, operating point with en low). The mirror lines were off, but each comparator's output was held low by a pull-down while the gain stage above it stayed on. With the tail off, the mirror node that drives the gain PMOS drifted to about 0.2 V, so that PMOS conducted straight into the pull-down.

Each comparator now has a PMOS that lifts the mirror node to vdd while en is low, so the gain stage turns off at its gate before the output is pulled down. The same operating point now draws 3.2 nA. The testbench, 170 ns after en falls, reads 0.013 to 0.12 µA at the three corners and both temperatures, the most at slow, 125 °C (schematic).
