# cml_buf: input gates below ground at wake and above the limit at tail code 15

In standby ib is off, so the replica leaves the input gates near 0.18 V. At wake the tank starts within a few nanoseconds, while the replica's 25 uA needs about 10 ns to lift the 0.4 pF of coupled gates to their 0.85 V bias. Until then the gates follow the tank through the coupling capacitors and swing down to −0.50 V, with the drain at 1.25 V (1.748 V drain to gate, stress bench, fast, 5.5 ns after the kick, schematic). In the settled cycle at tail code 15 the same gates peak at 1.37 V against a grounded bulk, for the reason given in the note on the divider's clock gates.

This is not mended. Holding the gates at their bias in standby needs a reference that draws nothing there, and the settled peak needs a lower coupling ratio or bias, checked against the LO swing at the slow corner's smallest tank swing.
