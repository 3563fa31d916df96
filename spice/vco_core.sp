.subckt vco_core outp outn ib tail0 tail1 tail2 vdd vss

* CROSS-COUPLED PAIR
* Thick oxide, because the gates swing up to vdd + A (about 1.8 V).
* Kept narrow: at 13 uA/um the hv pair's transconductance lags by about 45 degrees
* at 5 GHz and the amplitude halves. At 20 uA/um it runs at about 0.95 V gate to source.
xm1 outp outn tail vss sg13_hv_nmos w=128u l=0.45u ng=32 $ gm about 14 mS at 2.5 mA at tt
xm2 outn outp tail vss sg13_hv_nmos w=128u l=0.45u ng=32 $ as xm1

* FIXED TANK CAPACITANCE
xcfix outp outn cap_cmim w=16.3u l=16.3u $ centres the band; trim this once the real loads are known

* TAIL FILTER
xctail tail vss cap_cmim w=26u l=26u $ about 1 pF, shorts the 2f ripple at the tail node

* TAIL MIRROR
xmdiode ib ib vss vss sg13_lv_nmos w=4u l=0.5u ng=1 $ 50 uA in, 12.5 uA/um for headroom under the pair
xmbase tail ib vss vss sg13_lv_nmos w=304u l=0.5u ng=76 $ 76 x the diode, 3.8 mA at code 0

* TRIM LEGS
xbuf0 gate0 tail0 vdd vss sg13g2_buf_1 $ one gate, static line
xbuf1 gate1 tail1 vdd vss sg13g2_buf_1 $ as xbuf0
xbuf2 gate2 tail2 vdd vss sg13g2_buf_1 $ as xbuf0
xmleg0 leg0 ib vss vss sg13_lv_nmos w=24u l=0.5u ng=6 $ 0.3 mA
xsw0 tail gate0 leg0 vss sg13_lv_nmos w=16u l=0.13u ng=4 $ about 60 ohm, 20 mV at 0.3 mA
xmleg1 leg1 ib vss vss sg13_lv_nmos w=48u l=0.5u ng=12 $ 0.6 mA
xsw1 tail gate1 leg1 vss sg13_lv_nmos w=32u l=0.13u ng=8 $ 2 x xsw0
xmleg2 leg2 ib vss vss sg13_lv_nmos w=96u l=0.5u ng=24 $ 1.2 mA
xsw2 tail gate2 leg2 vss sg13_lv_nmos w=64u l=0.13u ng=16 $ 4 x xsw0

.ends vco_core
