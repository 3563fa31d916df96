.subckt cml_to_cmos inp inn ib out vdd vss

* BIAS
XM1 ib ib vss vss sg13_lv_nmos w=1u l=0.5u ng=1 $ 25 uA in
XM2 tail ib vss vss sg13_lv_nmos w=20u l=0.5u ng=4 $ 20x the diode, 0.5 mA

* DIFFERENTIAL TO SINGLE ENDED
XM3 mir inp tail vss sg13_lv_nmos w=4u l=0.13u ng=2 $ gm for 2.4 GHz into the mirror
XM4 amp inn tail vss sg13_lv_nmos w=4u l=0.13u ng=2 $ gm for 2.4 GHz into the mirror
XM5 mir mir vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ mirror diode, 0.25 mA
XM6 amp mir vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ mirror output, 0.25 mA

* OUTPUT RAIL
* The squaring inverter and the output run below vdd, as the TSPC stages they
* clock do, while the amplifier keeps vdd for headroom. ib flows only while en
* holds the bias leg on, so a copy of the diode current turns the rail on.
XM9 onb ib vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 $ half the diode, about 12 uA while ib flows
XM10 onb vss vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 $ a few uA, holds onb at vdd in standby
XCON onb vss cap_cmim w=4u l=4u $ about 25 fF, slows onb so its edges stay inside the rails
XM11 on onb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ drives only the rail's enable
XM12 on onb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ drives only the rail's enable
Xrail on vss crail vdd vss clock_rail $ its load does not change at the release

* SQUARING
* The amplifier output is AC-coupled into an inverter biased at its own trip
* point, so the duty cycle does not follow the amplifier's DC level.
XC1 amp g cap_cmim w=5.8u l=5.8u $ 50 fF against about 12 fF of gate
XR1 sq g vss rppd w=0.5u l=96u $ 50 kohm, corner near 60 MHz
XM7 sq g vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ trip point near mid-rail, full swing at 2.4 GHz on the rail at slow
XM8 sq g crail crail sg13_lv_pmos w=4u l=0.13u ng=1 $ trip point near mid-rail, as XM7
XCW1 sq vss cparasitic c=1f $ local wire
Xout out sq crail vss sg13g2_inv_2 $ drives the first tspc_div2 clock
.ends cml_to_cmos
