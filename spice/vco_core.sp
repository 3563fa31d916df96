.subckt vco_core outp outn ib tail0 tail1 tail2 vdd vss

* CROSS-COUPLED PAIR
* Thick oxide, because the gates swing up to vdd + A (about 1.8 V).
xm1 outp outn tail vss sg13_hv_nmos w=192u l=0.45u ng=48 $ about 5 mS of negative conductance at 7 mA at the slow corner
xm2 outn outp tail vss sg13_hv_nmos w=192u l=0.45u ng=48 $ as xm1

* FIXED TANK CAPACITANCE
xcfix outp outn cap_cmim w=14.7u l=14.7u $ centres the band with the real loads and the mended coarse bank

* TAIL FILTER
xctail tail vss cap_cmim w=26u l=26u $ about 1 pF, shorts the 2f ripple at the tail node

* REPLICA BIAS
* At the slow corner the pair leaves about 0.05 V for the tail, so the tail units
* run in triode there. The ib current flows through a copy of one pair finger
* stacked on one tail unit, and the copy's drain sets the gate of every tail unit.
* Each unit then carries ib at the tail node's own voltage, so ib here is the
* replica current and the tail is 100 x ib at code 4.
xmrep ib vdd rtail vss sg13_hv_nmos w=3.84u l=0.45u ng=1 $ 1/50 of one pair device, same current density
xmrunit rtail ib vss vss sg13_lv_nmos w=8u l=0.5u ng=2 $ one tail unit
xcg ib vss cap_cmim w=10u l=10u $ holds the tail gate while a leg switches

* TAIL UNITS
* The legs are switched at the gate, not in series, to keep the tail headroom.
* Each leg gate inverter is supplied from the tail gate and passes it or ground.
xmbase tail ib vss vss sg13_lv_nmos w=608u l=0.5u ng=152 $ 76 units
xinv0 gn0 tail0 vdd vss sg13g2_inv_1 $ static line
xinv1 gn1 tail1 vdd vss sg13g2_inv_1 $ static line
xinv2 gn2 tail2 vdd vss sg13g2_inv_1 $ static line
xgate0 gate0 gn0 ib vss sg13g2_inv_1 $ no DC load, so it runs from the 0.5 to 1 V gate node
xgate1 gate1 gn1 ib vss sg13g2_inv_1 $ as xgate0
xgate2 gate2 gn2 ib vss sg13g2_inv_1 $ as xgate0
xmleg0 tail gate0 vss vss sg13_lv_nmos w=48u l=0.5u ng=12 $ 6 units
xmleg1 tail gate1 vss vss sg13_lv_nmos w=96u l=0.5u ng=24 $ 12 units
xmleg2 tail gate2 vss vss sg13_lv_nmos w=192u l=0.5u ng=48 $ 24 units

.ends vco_core
