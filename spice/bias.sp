.subckt bias iref en ib_vco ib_div ib_c2c ib_buf vpin vdd vss

* ENABLE
xen enb en vdd vss sg13g2_inv_1 $ drives only the leg switches

* ALWAYS-ON CORE
xmref iref iref vss vss sg13_lv_nmos w=4u l=1u ng=2 $ 20 uA at about 0.25 V overdrive
xmfold pgate iref vss vss sg13_lv_nmos w=2u l=1u ng=1 $ half of the reference, 10 uA
xmpd pgate pgate vdd vdd sg13_lv_pmos w=4u l=1u ng=2 $ PMOS diode, 2.5 uA/um
xmppin vpin pgate vdd vdd sg13_lv_pmos w=0.8u l=1u ng=1 $ 2 uA into the pinning diode
xmpin vpin vpin vss vss sg13_lv_nmos w=2u l=2u ng=1 $ long, so the bank's copies at other drain voltages track it

* SWITCHED LEGS
* Only the drains are switched, so pgate stays biased and the legs come back
* within one mirror settling time.
xmpvco dvco pgate vdd vdd sg13_lv_pmos w=20u l=1u ng=10 $ 50 uA, 5 x the diode
xsvco ib_vco enb dvco vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ switch, under 10 mV at 50 uA
xmpdiv ddiv pgate vdd vdd sg13_lv_pmos w=10u l=1u ng=5 $ 25 uA
xsdiv ib_div enb ddiv vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ switch, under 10 mV at 25 uA
xmpc2c dc2c pgate vdd vdd sg13_lv_pmos w=10u l=1u ng=5 $ 25 uA
xsc2c ib_c2c enb dc2c vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ as xsdiv
xmpbuf dbuf pgate vdd vdd sg13_lv_pmos w=10u l=1u ng=5 $ 25 uA
xsbuf ib_buf enb dbuf vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ as xsdiv

.ends bias
