# cml_buf: input gates below ground at wake and above the limit at tail code 15

In standby ib is off, so the replica left the input gates near 0.18 V. At wake the tank starts within a few nanoseconds, while the replica's 25 uA needs about 10 ns to lift the 0.4 pF of coupled gates to their 0.85 V bias. Until then the gates followed the tank through the coupling capacitors down to −0.50 V, with the drain at 1.25 V (1.748 V drain to gate, stress bench, fast, 5.5 ns after the kick, schematic; 1.644 V at tt).

A PMOS switch and about 100 kohm now feed about 7 uA into the replica diode in standby, so vb waits near 0.55 V. The switch opens as ib flows, through the same copy of the ib diode as in cml_to_cmos, so the running bias does not move. At wake the gates now dip to −0.10 V and the block's worst device is no longer found at wake (stress bench, fast, schematic).

In the settled cycle at tail code 15 the gates still peak at 1.37 V against a grounded bulk, for the reason given in the note on the divider's clock gates. That needs a lower coupling ratio or bias, checked against the LO swing at the slow corner's smallest tank swing, and is not mended. The enable nodes, like the converter's, cross vdd by about 2 mV at wake.
