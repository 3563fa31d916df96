.subckt cml_buf inp inn ib outp outn vdd vss

* TAIL BIAS
XM1 ib ib vss vss sg13_lv_nmos w=2u l=0.5u ng=1 $ 25 uA in
XM2 tail ib vss vss sg13_lv_nmos w=320u l=0.5u ng=64 $ 160x the diode, 4 mA, low density for headroom

* INPUT GATE BIAS
* Same replica scheme as cml_div2: one input device at its own density on 0.25 V.
XM3 pb ib vss vss sg13_lv_nmos w=2u l=0.5u ng=1 $ 25 uA
XM4 pb pb vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 $ mirror diode
XM5 vb pb vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 $ 25 uA into the replica
XM6 vb vb vr vss sg13_lv_nmos w=0.75u l=0.13u ng=1 $ input device at 33 uA/um
XR1 vr vss vss rppd w=0.5u l=13.2u $ 7 kohm, tail headroom

* STANDBY BIAS
* In standby ib is off and the replica left the input gates near 0.18 V. At
* wake the tank swings before the replica's 25 uA has lifted 0.4 pF of gates
* to their bias, and the gates went down to -0.50 V at the fast corner. A few
* uA hold vb near 0.55 V in standby and stop as ib flows, as in cml_to_cmos.
XM9 onb ib vss vss sg13_lv_nmos w=1u l=0.5u ng=1 $ half the diode, about 12 uA while ib flows
XM10 onb vss vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 $ a few uA, holds onb at vdd in standby
XCON onb vss cap_cmim w=4u l=4u $ about 25 fF, slows the enable edges
XM11 on onb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ enable
XM12 on onb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ enable
XM13 vbh on vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ on in standby only
XR6 vbh vb vss rhigh w=0.5u l=33u $ about 100 kohm, about 7 uA into the replica diode

* INPUT COUPLING
* Ratio near 0.55 from the tank, for the same oxide limit as cml_div2.
XC1 inp gp cap_cmim w=8.8u l=8.8u $ 115 fF against about 95 fF of gate
XC2 inn gn cap_cmim w=8.8u l=8.8u $ 115 fF against about 95 fF of gate
XR2 vb gp vss rppd w=0.5u l=38u $ 20 kohm, corner near 40 MHz
XR3 vb gn vss rppd w=0.5u l=38u $ 20 kohm, corner near 40 MHz

* LOADS
XR4 vdd outn vss rppd w=4u l=1.3u $ about 100 ohm, 0.4 V swing at 4 mA
XR5 vdd outp vss rppd w=4u l=1.3u $ about 100 ohm, 0.4 V swing at 4 mA

* INPUT PAIR
XM7 outn gp tail vss sg13_lv_nmos w=60u l=0.13u ng=15 $ steers 4 mA at 0.3 V of input
XM8 outp gn tail vss sg13_lv_nmos w=60u l=0.13u ng=15 $ steers 4 mA at 0.3 V of input
.ends cml_buf
