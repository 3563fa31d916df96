# bbpd: internal node overshoot above vdd

When the divider edge reaches the sample input after the clock has risen, the sample-side internal node (`nodea`) is still floating near vdd, and the full-swing edge couples into it through the input device's gate capacitance. The node reaches 1.46 V at tt, 1.38 V at slow and 1.55 V at fast (`sense_peak_v`), against the 1.26 V limit for thin-oxide devices. The gate-oxide voltages on the devices at that node stay below 1.26 V (the gates of the input device and the cross-coupled NMOS are high at that moment), but the drain-to-body voltage does not.

Two changes were tried. The internal precharge devices at 0.3 µm and at 1 µm gave the same peak (1.45 and 1.47 V), because the precharge is off during evaluation. Removing the internal precharge left the nodes at vdd minus one threshold, and the amplifier then gave "late" on both the +10 ps and the −10 ps cycle at tt, so it was put back with 1 µm devices.

This is still open. Candidates are a complementary dummy device on each internal node driven by the inverted sample, which cancels the gate-drain charge, or a reduced sample swing from the threshold reference side.
