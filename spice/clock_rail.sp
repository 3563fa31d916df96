.subckt clock_rail en hold rail vdd vss

* ENABLE
* en is slowed to several nanoseconds before it reaches a gate on vdd. A 30 ps
* edge kicks the inverter's output past the rails, and at the fast corner vdd
* is itself the thin-oxide limit.
xren en ens vss rppd w=0.5u l=190u $ about 100 kohm, with xcen and the gates about 8 ns
xcen ens vss cap_cmim w=6u l=6u $ about 55 fF
xmenn enb ens vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ drives only the header gate
xmenp enb ens vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ drives only the header gate

* DROP
* The rail sits about 0.25 V below vdd at the fast corner and about 0.14 V at
* the slow one. The bleed is a saturated NMOS, whose current grows with supply,
* mobility at cold and the ff process, so the drop is largest where the kit
* cells' own edges overshoot most. A resistor bleed gave the same drop at every
* corner and left too little rail for stage 1 at slow.
xmhead top enb vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10 $ header, under 10 mV at 0.6 mA
xrdrop top rail vss rppd w=4u l=3.2u $ about 250 ohm
xmbleed rail ens vss vss sg13_lv_nmos w=3.5u l=1u ng=2 $ about 0.5 mA at tt, follows ens so it turns off with the header

* RESET LOAD
* While the stages are held in reset the rail carries a dummy of their running
* current, so its level and the stages' delay do not move at the release.
xrhold rail hl vss rppd w=1u l=42u $ about 10 kohm, with the switches about 80 uA at the rail's level
xmhold hl hold hs vss sg13_lv_nmos w=2u l=0.13u ng=1 $ off once the stages run
xmhen hs ens vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ off in standby

* STANDBY LEVEL
* With the header off, a PMOS diode holds the rail a threshold below vdd, so
* the stages never switch from vdd while the last clock edges reach them.
xmdiode rail rail vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ off while the header holds the rail

* DECOUPLING
xc1 rail vss cap_cmim w=50u l=50u $ 3.75 pF
xc2 rail vss cap_cmim w=50u l=50u $ 3.75 pF
xc3 rail vss cap_cmim w=50u l=50u $ 3.75 pF
xc4 rail vss cap_cmim w=50u l=50u $ 3.75 pF, with the others 15 pF and about 4 ns at wake
.ends clock_rail
