# amp_det: start-up of the threshold reference

The threshold string now takes its current from a small reference inside the block (`amp_det_ref`). Its core has two stable states, one of them with no current, so it needs a start-up path, and that path sets how the string behaves after en rises. Unless stated otherwise the figures come from a short wake deck with the detector's inputs held at vdd (schematic, en rising 20 ns into the run).

## Overshoot

The first start-up pulled the gate line vg towards ground through a 10 µA sink from nb for as long as va sat below about 0.45 V. The core current only reaches va after its drain node and the 240 kΩ resistor have charged, so the sink kept pulling for several nanoseconds after the current was already high enough. At tt and 25 °C vg fell to 0.51 V against a final 0.63 V, gbias reached 0.74 V at 60 ns against a final 0.55 V, and the string drops were still 1.4% high 100 ns after en, because the coupled gates gave back their own overshoot through the 160 kΩ bias resistors. Sensing the branch current through a small copy on vg in place of va removed the lag of the sense itself, but the sink still drove vg past its final level.

The start-up now clamps vg to a PMOS diode that ib biases at the core's own density, so the pull cannot take the core far beyond its final current. A switch five times as wide (20 µm) was tried to speed that clamp. Its gate charge lifted vg to 1.266 V at a 1.2 V supply as x rose, so it was not kept. A 0.1 pF cap on vg damped the loop but delayed the handover by about 10 ns. Without it the loop rang with a period near 30 ns once the amplifier took over, because va rose ahead of vb while the pnp turned on. A 24 fF cap on va, which matches the pnp array behind vb, and a 54 fF cap on the sense node, which holds the clamp until both nodes have risen, took out most of that ringing.

## Oxide stress at the fast corner

With vg released by ensl, the amplitude detector testbench at the fast corner (−40 °C, schematic) put 1.278 V across the core device on va. As vg falls by about 0.55 V, the gate-drain overlap of that device and of the amplifier's input couples va about 18 mV below ground while the device's source sits at vdd. A precharge gated by x was tried first. The rise of va then coupled x to 1.268 V through the precharge gates, so it was not kept, and neither was a version with its 0.8 MΩ resistor ahead of the switch, which never turned on because the resistor's own capacitance held the switch's source low.

The kept precharge feeds about 1 µA into va and vb from en until ensl releases vg, through switches gated by enb and ensl and a 0.8 MΩ resistor on each side. In the short deck at the fast corner va then stays above ground, and x peaks at 1.251 V once the sense device is narrowed and x has 24 fF. The switches gated by enb draw from vdd through 10 kΩ, because enb undershoots by about 3 mV while they conduct. The remaining spans above 1.26 V in that deck sit on the en edge itself, where enb rises to 1.270 V and the sense node y is coupled to −4.7 mV. enb and its overshoot come from the block's existing enable path.
