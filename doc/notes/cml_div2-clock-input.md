# cml_div2 clock input

The first cut drove sg13_hv clock pairs (w=8u, l=0.45u) straight from the tank nodes, with sg13_hv tail mirrors. At tt the tail node sat at 0.11 V and the ib diode at 0.90 V, so the tail mirror was in triode and the latches did not toggle. The sg13_hv NMOS carries only about 5 uA/um at 0.8 V of gate drive (l=0.45u), so the clock pair would need about 90 um a device, near 180 fF of gate on each tank node.

The fix couples each tank node through a 50 fF cap_cmim onto sg13_lv clock gates, biased through 20 kohm of rppd from a replica node (one clock device at the same current density on 7 kohm). The coupling ratio is near 0.55, so the gates idle at about 0.84 V and peak at 1.18 V with 0.62 V of tank swing at tt (divider_tb, run f4400_a620). cml_buf uses the same scheme with 115 fF caps.
