# amp_det: oxide stress at the enable edges

The stress check of the testbench takes, for every thin-oxide device of the block (the kit cells' devices included), the largest spread of its four terminal voltages over the whole run. In the first complete cut that figure reached 1.33 V at the fast corner, on a comparator's output sink, and 1.25 V at tt (amplitude detector testbench, schematic). A shorter deck at the fast corner that kept every node's extremes showed where it came from. Every excursion sat on an en edge. The kit inverter made enb with a 0.2 ns edge, enb rose to 1.28 V, the comparator outputs to 1.31 V and the gates of the gain stages to 1.32 V.

The cause is the wake. ib charges about 0.5 pF of mirror gates, so the mirrors need about 30 ns to come up. The pull-ups that hold the PMOS mirror line and each gain stage's gate at vdd in standby let go at once, so for those 30 ns the nodes floated and the enable edge and the rising drains coupled them past vdd. We tried leaving those nodes undriven in standby instead. That made it worse (an internal node of the output gate reached 1.36 V and a comparator output −0.24 V), so it was not kept.

The block now slows en to about 1 ns, makes enb with a small inverter into 55 fF, and releases the pinned nodes through ensl, which rises over about 50 ns through 200 kΩ and falls at once. With that, the nodes stay held until the mirrors carry current. The largest spread is 1.224 V at tt and 1.147 V at slow, but still 1.288 V at the fast corner, at −40 °C and at 0 °C, on the low comparator's gain device (schematic).

That device's drain, the low comparator's output, dips to about −28 mV 3 ns after en falls. At that moment amp_low is high and lowb is low, and the output gate pulls amp_low down, which kicks its input lowb below ground through the input device's channel. A 96 fF cap on lowb in place of 24 fF only brought the dip to −23 mV (short fast deck, schematic). Holding lowb at vdd in standby instead, through the gain stage, let the same kick reach −0.15 V, so it was not kept. The fast corner still fails the stress limit by 28 mV. A remedy we have not tried is to gate the outputs with a slower edge than enb, so that amp_low falls after the comparator is pinned.
