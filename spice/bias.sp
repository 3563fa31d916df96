.subckt bias iref en ib_vco ib_div ib_c2c ib_buf vpin vdd vss

* ENABLE
xen enb en vdd vss sg13g2_inv_1 $ drives only the leg switches

* ALWAYS-ON CORE
xmref iref iref vss vss sg13_lv_nmos w=4u l=1u ng=2 $ 20 uA at about 0.25 V overdrive
xmfold pgate iref vss vss sg13_lv_nmos w=2u l=1u ng=1 $ half of the reference, 10 uA
xmpd pgate pgate vdd vdd sg13_lv_pmos w=4u l=1u ng=2 $ PMOS diode, 2.5 uA/um
xmppin vpin pgate vdd vdd sg13_lv_pmos w=6.4u l=1u ng=8 $ 16 uA into the pinning diode
xmpin vpin vpin vss vss sg13_lv_nmos w=16u l=2u ng=8 $ long, so the bank's copies at other drain voltages track it; 8 fingers keep vpin's impedance low

* OSCILLATOR BIAS CORE
* Self-biased thick-oxide pair over an rhigh resistor. Its current rises with
* temperature and with slow devices, as the start-up current of the hv pair must.
xmgdiode ngm ngm vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ same device and length as the oscillator pair
xmgwide pgm ngm sgm vss sg13_hv_nmos w=2u l=0.45u ng=4 $ 4 x the diode
xrgm sgm vss vss rhigh w=0.5u l=8u $ about 25 kohm, 3 uA at tt; its negative temperature coefficient adds current hot
xmgpout ngm pgm vdd vdd sg13_lv_pmos w=1u l=1u ng=1 $ forces equal branch currents
xmgpdiode pgm pgm vdd vdd sg13_lv_pmos w=1u l=1u ng=1 $ as xmgpout

* START-UP
* The core has a second operating point with no current. While ngm is low,
* xmkick pulls pgm down, and once the core runs xmsense holds start at ground.
xrstart vdd start vss rhigh w=0.5u l=160u $ about 0.5 Mohm, 2 uA while the core runs
xmsense start ngm vss vss sg13_lv_nmos w=1u l=0.5u ng=1 $ pulls start to ground above about 0.4 V on ngm
xmkick pgm start vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 $ small, off in normal operation

* SWITCHED LEGS
* Only the drains are switched, so pgate stays biased and the legs come back
* within one mirror settling time.
xmpvco dvco pgm vdd vdd sg13_lv_pmos w=18u l=1u ng=9 $ 18 x the core, 54 uA at tt, 70 uA at the slow corner
xsvco ib_vco enb dvco vdd sg13_lv_pmos w=6u l=0.13u ng=3 $ switch, under 10 mV at 70 uA
xmpdiv ddiv pgate vdd vdd sg13_lv_pmos w=10u l=1u ng=5 $ 25 uA
xsdiv ib_div enb ddiv vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ switch, under 10 mV at 25 uA
xmpc2c dc2c pgate vdd vdd sg13_lv_pmos w=10u l=1u ng=5 $ 25 uA
xsc2c ib_c2c enb dc2c vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ as xsdiv
xmpbuf dbuf pgate vdd vdd sg13_lv_pmos w=10u l=1u ng=5 $ 25 uA
xsbuf ib_buf enb dbuf vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ as xsdiv

.ends bias
