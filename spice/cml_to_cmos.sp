.subckt cml_to_cmos inp inn ib out vdd vss

* BIAS
XM1 ib ib vss vss sg13_lv_nmos w=1u l=0.5u ng=1 $ 25 uA in
XM2 tail ib vss vss sg13_lv_nmos w=20u l=0.5u ng=4 $ 20x the diode, 0.5 mA

* DIFFERENTIAL TO SINGLE ENDED
XM3 mir inp tail vss sg13_lv_nmos w=4u l=0.13u ng=2 $ gm for 2.4 GHz into the mirror
XM4 amp inn tail vss sg13_lv_nmos w=4u l=0.13u ng=2 $ gm for 2.4 GHz into the mirror
XM5 mir mir vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ mirror diode, 0.25 mA
XM6 amp mir vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ mirror output, 0.25 mA

* SQUARING
* The amplifier output is AC-coupled into an inverter biased at its own trip
* point, so the duty cycle does not follow the amplifier's DC level.
XC1 amp g cap_cmim w=5.8u l=5.8u $ 50 fF against about 6 fF of gate
XR1 sq g vss rppd w=0.5u l=96u $ 50 kohm, corner near 60 MHz
XM7 sq g vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ trip point near mid-supply
XM8 sq g vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ trip point near mid-supply
XCW1 sq vss cparasitic c=1f $ local wire
Xout out sq vdd vss sg13g2_inv_2 $ drives the first tspc_div2 clock
.ends cml_to_cmos
