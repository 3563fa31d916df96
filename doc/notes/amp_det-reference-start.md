# amp_det: start-up of the threshold reference

The threshold string now takes its current from a small reference inside the block (`amp_det_ref`). Its core has two stable states, one of them with no current, so it needs a start-up path, and that path sets how the string behaves after en rises. The figures below come from a short wake deck with the detector's inputs held at vdd (tt, 25 °C, schematic, en rising 20 ns into the run).

The first start-up pulled the gate line vg towards ground through a 10 µA sink from nb for as long as va sat below about 0.45 V. The core current only reaches va after its drain node and the 240 kΩ resistor have charged, so the sink kept pulling for several nanoseconds after the current was already high enough. vg fell to 0.51 V against a final 0.63 V, gbias reached 0.74 V at 60 ns against a final 0.55 V, and the string drops were still 1.4% high 100 ns after en, because the coupled gates took back their own overshoot through the 160 kΩ bias resistors. Sensing the branch current through a small copy on vg in place of va removed the lag of the sense itself, but the sink still drove vg past its final level.

We then made the start-up clamp vg to a PMOS diode that ib biases at the core's own density, so the pull cannot take the core far beyond its final current. A switch five times as wide (20 µm) was tried to speed that clamp. Its gate charge lifted vg to 1.266 V at 1.2 V supply as x rose, which would break the oxide limit at the fast corner, so it was not kept. A 0.1 pF cap on vg damped the loop but delayed the handover by about 10 ns. Without it the loop rang with a period near 30 ns once the amplifier took over, because va rose ahead of vb while the pnp turned on. A 24 fF cap on va, which matches the pnp array behind vb, and a 54 fF cap on the sense node, which holds the clamp until both nodes have risen, took out most of that ringing.

The start-up that is kept ties vg to the diode through a 4 µm switch while the core carries less than half its current, and vg is held at vdd through standby until ensl releases it with the other PMOS lines. In the wake testbench at tt vg settles to 1% of its step 67 ns after en (amplitude detector wake testbench, schematic).
