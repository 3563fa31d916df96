# Noise: bias points taken from the running cycle

The tank's device noise is read with `.noise` at twelve bias points over one cycle. The first version held only the two tank nodes at the cycle's voltages and let every other node find its own DC operating point. The slow nodes then sit where no running oscillator puts them. An operating point of the same tank deck with both tank nodes held at vdd (run by hand at slow, 1.14 V, 125 °C, schematic, cells as on f191faf) put the tail-gate line at 0.922 V and ib_vco at 0.992 V. In the running cycle of the kick deck (bench noise at slow, commit f191faf) the line sits between 0.850 and 0.852 V and ib_vco near 0.889 V over the twelve points, while the tail node moves from 0.055 to 0.085 V with the cycle and vpin from 0.318 to 0.325 V.

We now hold every node of the tank deck that no source drives. The free top-level nodes and every internal node of the project's own cells (316 nodes at slow, found by walking the netlist) are saved in the kick deck and read with `meas` at the twelve bias moments, one cycle that ends two cycles before the first kick. The noise deck holds each node through a 1 MH inductor from a source at its value for that moment. The inductor fixes the node's DC and is open at every analysis frequency (6 GΩ at 1 kHz), so each device is linearised at the running cycle's bias and every node keeps its own impedance for the noise. Kit cells and the coil keep their internal nodes free.

Note that a held fast node (the tail node, the floating nodes of the coarse bank) takes its value at that instant of the cycle, which is what a static bias point of the cycle should see. The inductors carry whatever DC current the static point needs, so the operating point converges without gmin stepping.
