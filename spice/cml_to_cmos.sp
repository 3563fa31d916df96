.subckt cml_to_cmos inp inn ib out vdd vss

* BIAS
XM1 ib ib vss vss sg13_lv_nmos w=1u l=0.5u ng=1 $ 25 uA in
XM2 tail ib vss vss sg13_lv_nmos w=20u l=0.5u ng=4 $ 20x the diode, 0.5 mA

* DIFFERENTIAL TO SINGLE ENDED
XM3 mir inp tail vss sg13_lv_nmos w=4u l=0.13u ng=2 $ gm for 2.4 GHz into the mirror
XM4 amp inn tail vss sg13_lv_nmos w=4u l=0.13u ng=2 $ gm for 2.4 GHz into the mirror
XM5 mir mir vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ mirror diode, 0.25 mA
XM6 amp mir vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ mirror output, 0.25 mA

* ENABLE
* The block has no enable pin, so that every deck keeps its ports. ib flows
* only while en holds the bias leg on, so a copy of the diode current enables
* the squaring inverter, whose own bias would otherwise draw 50 to 80 uA.
XM9 onb ib vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 $ half the diode, about 12 uA while ib flows
XM10 onb vss vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 $ a few uA, holds onb at vdd in standby
XCON onb vss cap_cmim w=4u l=4u $ about 25 fF, slows onb so the enable edges stay inside the rails
XM11 on onb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ enable, drives the rail's bleed and two switches
XM12 on onb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ enable

* OUTPUT RAIL
* The squaring inverter and the output run on a rail of their own below vdd,
* as the TSPC stages they clock do, while the amplifier keeps vdd for headroom.
Xrail on crail vdd vss clock_rail

* SQUARING
* The amplifier output is AC-coupled into an inverter biased at its own trip
* point, so the duty cycle does not follow the amplifier's DC level.
XC1 amp g cap_cmim w=5.8u l=5.8u $ 50 fF against about 6 fF of gate
XR1 sq g vss rppd w=0.5u l=96u $ 50 kohm, corner near 60 MHz
XM7 sq g sqf vss sg13_lv_nmos w=1u l=0.13u ng=1 $ trip point near mid-rail
XM8 sq g crail crail sg13_lv_pmos w=2u l=0.13u ng=1 $ trip point near mid-rail
XM13 sqf on vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ footer, twice XM7 so the trip point barely moves
* In standby sq and g are held at the rail, not at ground. At wake the amplifier
* output falls to its operating level and pulls g down through XC1, and from
* ground that edge took g to -0.49 V at the fast corner.
XM14 sq on crail crail sg13_lv_pmos w=0.3u l=0.13u ng=1 $ holds sq high in standby
XCW1 sq vss cparasitic c=1f $ local wire
Xout out sq crail vss sg13g2_inv_2 $ drives the first tspc_div2 clock
.ends cml_to_cmos
