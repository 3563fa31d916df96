.subckt cml_div2 inp inn ib outp outn vdd vss

* TAIL BIAS
XM1 ib ib vss vss sg13_lv_nmos w=2u l=0.5u ng=1 $ 25 uA in
XM2 tail_m ib vss vss sg13_lv_nmos w=64u l=0.5u ng=16 $ 32x the diode, 0.8 mA, low density for headroom
XM3 tail_s ib vss vss sg13_lv_nmos w=64u l=0.5u ng=16 $ 32x the diode, 0.8 mA, low density for headroom

* CLOCK GATE BIAS
* A replica of one clock device at its own current density sits on 0.17 V, so
* the clock gates idle about 0.8 V above vss and the tails keep their headroom.
XM4 pb ib vss vss sg13_lv_nmos w=2u l=0.5u ng=1 $ 25 uA
XM5 pb pb vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 $ mirror diode
XM6 vb pb vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 $ 25 uA into the replica
XM7 vb vb vr vss sg13_lv_nmos w=0.75u l=0.13u ng=1 $ clock device at 33 uA/um
XR1 vr vss vss rppd w=0.5u l=13.2u $ 7 kohm, tail headroom

* CLOCK COUPLING
* The tank swings 0.58 to 1.82 V. Coupling with a ratio near 0.55 onto a gate
* biased at vb keeps every thin-oxide terminal pair under 1.26 V.
XC1 inp ckp cap_cmim w=5.8u l=5.8u $ 50 fF against about 40 fF of gates
XC2 inn ckn cap_cmim w=5.8u l=5.8u $ 50 fF against about 40 fF of gates
XR2 vb ckp vss rppd w=0.5u l=38u $ 20 kohm, corner near 110 MHz
XR3 vb ckn vss rppd w=0.5u l=38u $ 20 kohm, corner near 110 MHz

* LATCHES
* The master tracks while inp is high and the slave while inn is high. The
* crossed slave-to-master feedback makes the loop divide by two.
Xmaster outn outp ckp ckn mp mn tail_m vdd vss cml_div2_latch
Xslave mp mn ckn ckp outp outn tail_s vdd vss cml_div2_latch

* WIRES
XCW1 mp vss cparasitic c=1f $ master to slave
XCW2 mn vss cparasitic c=1f $ master to slave
XCW3 outp vss cparasitic c=2f $ route to cml_to_cmos
XCW4 outn vss cparasitic c=2f $ route to cml_to_cmos
.ends cml_div2

.subckt cml_div2_latch dp dn ckp ckn qp qn tail vdd vss

* LOADS
XR1 vdd qn vss rppd w=1u l=1.6u $ about 500 ohm, 0.4 V swing at 0.8 mA
XR2 vdd qp vss rppd w=1u l=1.6u $ about 500 ohm, 0.4 V swing at 0.8 mA

* TRACK PAIR
XM1 qn dp track vss sg13_lv_nmos w=6u l=0.13u ng=3 $ full switching at 0.4 V of input
XM2 qp dn track vss sg13_lv_nmos w=6u l=0.13u ng=3 $ full switching at 0.4 V of input

* HOLD PAIR
XM3 qn qp hold vss sg13_lv_nmos w=12u l=0.13u ng=6 $ low density for a loop gain near 2
XM4 qp qn hold vss sg13_lv_nmos w=12u l=0.13u ng=6 $ low density for a loop gain near 2

* CLOCK PAIR
XM5 track ckp tail vss sg13_lv_nmos w=12u l=0.13u ng=6 $ steers 0.8 mA at 0.3 V of clock
XM6 hold ckn tail vss sg13_lv_nmos w=12u l=0.13u ng=6 $ steers 0.8 mA at 0.3 V of clock
.ends cml_div2_latch
