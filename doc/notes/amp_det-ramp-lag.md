# amp_det: comparator lag read as hysteresis

The first comparators had a 2 µA tail, 1 µm long mirror and gain devices, and 1 µA pull-ups on the trough and replica followers. On the testbench ramps (0.1 V of A in 250 ns) at tt the low output flipped at 0.440 V with A rising and at 0.412 V with A falling, and the high output at 0.584 V and 0.556 V (amplitude detector testbench, tt, schematic). The step from 0.62 to 0.52 V took 24.5 ns to clear amp_high.

The circuit has no positive feedback, so the 28 mV gap is lag. Away from a threshold the mirror node of each comparator sits near a rail, and on a slow ramp it has to slew back across about 0.5 V on the small current that the overdrive sets before the gain stage turns. The overdrive grows with the ramp while that happens, so the error scales with the square root of the ramp rate.

The tails are now 6 µA with 0.5 µm long mirror and gain devices, which cuts the mirror node's capacitance and raises its current, and the follower pull-ups are 2 µA. The ramps were slowed to 0.1 V in 400 ns. The same testbench now shows 8 to 16 mV between rising and falling A over the three corners at both temperatures, and both steps are read within 14 ns at tt and 26 ns at slow, 85 °C (schematic). The remaining gap is still mostly lag, so the static thresholds lie between the two printed figures.
