The first eight-LSB cells paired a 0.5 µm by 0.5 µm to 1 µm by 0.5 µm varactor with a 2 µm to 3 µm square MIM. In the off state (control at vdd) the varactor falls to about a third of its on-state capacitance, and the coupling ratio rose to 0.75 to 0.85. At 0.62 V of tank amplitude this would put about 0.5 V of swing on a thin-oxide gate, above the 0.7 limit that keeps every terminal pair under 1.26 V.

The ratio is set by the off state, so the MIM must stay below about 2.3 times the off-state gate-node capacitance. We kept the long channel (0.5 µm, for the on/off ratio) and shrank the MIM to 1.8 µm square with a 0.42 µm wide varactor. The cell then gives 1.04 fF a side per step at an off-state ratio of 0.61. The acquisition quarter follows the same rule (1.7 µm MIM, 0.4 µm varactor, 0.59).
