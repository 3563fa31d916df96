.subckt vco_core outp outn ib tail0 tail1 tail2 tail3 tail_en vdd vss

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
* run in triode there. The ib current flows through a scaled copy of the pair
* stacked on one tail unit, and the copy's drain sets the tail gate, so every unit
* carries ib at the tail node's own voltage. The copy's gates take the tank like
* the pair's, because the tail node rises with the swing and a copy with its gates
* at vdd let the tail current grow with the swing.
xmrepa ib outn rtail vss sg13_hv_nmos w=1.35u l=0.45u ng=1 $ 1/142 of xm1, pair density near tail code 7
xmrepb ib outp rtail vss sg13_hv_nmos w=1.35u l=0.45u ng=1 $ as xmrepa
xmrunit rtail ib vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ one tail unit at the 84 uA of ib_vco
xcrtail rtail vss cap_cmim w=2.2u l=2.2u $ xctail scaled by the same 1/142
xcg ib vss cap_cmim w=12u l=12u $ about 0.22 pF, averages the copy's 2f current

* TAIL-GATE BUFFER
* A single-stage follower, so the gate line's load is its only slow pole and the
* line cannot ring. Its sink takes the replica gate, not the line, so the buffer
* also starts from a grounded line.
xmbp dmir ib sbuf vss sg13_lv_nmos w=40u l=0.13u ng=10 $ wide, near weak inversion, so sbuf keeps headroom at the fast corner
xmbn line line sbuf vss sg13_lv_nmos w=40u l=0.13u ng=10 $ as xmbp
xmbsink sbuf ib vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ two tail units, about 160 uA
xmbld dmir dmir vdd vdd sg13_lv_pmos w=32u l=0.25u ng=16 $ wide, so dmir sits near the line and the input pair sees equal drains
xmblo line dmir vdd vdd sg13_lv_pmos w=32u l=0.25u ng=16 $ as xmbld
xcline line vss cap_cmim w=15u l=15u $ about 0.35 pF, holds the line against the 2f ripple

* LEG SWITCHES
* Transmission gates pass the line and pull-downs ground an off leg, so a leg gate
* is driven low-impedance both ways. The cells run from vdd and see no node below ground.
xonb gonb tail_en vdd vss sg13g2_buf_1
xoffb goffb tail_en vdd vss sg13g2_inv_1
xon0 gon0 tail0 tail_en vdd vss sg13g2_and2_1
xoff0 goff0 gon0 vdd vss sg13g2_inv_1
xon1 gon1 tail1 tail_en vdd vss sg13g2_and2_1
xoff1 goff1 gon1 vdd vss sg13g2_inv_1
xon2 gon2 tail2 tail_en vdd vss sg13g2_and2_1
xoff2 goff2 gon2 vdd vss sg13g2_inv_1
xon3 gon3 tail3 tail_en vdd vss sg13g2_and2_1
xoff3 goff3 gon3 vdd vss sg13g2_inv_1

xtnb line gonb gateb vss sg13_lv_nmos w=4u l=0.13u ng=2 $ about 0.17 pF of gate behind it
xtpb line goffb gateb vdd sg13_lv_pmos w=8u l=0.13u ng=4 $ as xtnb
xpdb gateb goffb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xtn0 line gon0 gate0 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ scaled with the leg
xtp0 line goff0 gate0 vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ as xtn0
xpd0 gate0 goff0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xtn1 line gon1 gate1 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ scaled with the leg
xtp1 line goff1 gate1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ as xtn1
xpd1 gate1 goff1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xtn2 line gon2 gate2 vss sg13_lv_nmos w=4u l=0.13u ng=2 $ scaled with the leg
xtp2 line goff2 gate2 vdd sg13_lv_pmos w=8u l=0.13u ng=4 $ as xtn2
xpd2 gate2 goff2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xtn3 line gon3 gate3 vss sg13_lv_nmos w=8u l=0.13u ng=4 $ scaled with the leg
xtp3 line goff3 gate3 vdd sg13_lv_pmos w=16u l=0.13u ng=8 $ as xtn3
xpd3 gate3 goff3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* TAIL UNITS
* Code 0 is 24 units and each code adds 17, so code 4, the start code, is 92 units
* (about 9 mA) and code 15 is 279. At slow the pair's gate-source voltage leaves the
* tail node near 0.05 V, the units run in deep triode and code 15 stops near 12 mA,
* so the span there comes from a small code 0. Codes 0 to 2 are below what any
* corner chooses, and code 0 alone does not keep the tank running at slow.
xmbase tail gateb vss vss sg13_lv_nmos w=48u l=0.13u ng=24 $ 24 units
xmleg0 tail gate0 vss vss sg13_lv_nmos w=34u l=0.13u ng=17 $ 17 units
xmleg1 tail gate1 vss vss sg13_lv_nmos w=68u l=0.13u ng=34 $ 34 units
xmleg2 tail gate2 vss vss sg13_lv_nmos w=136u l=0.13u ng=68 $ 68 units
xmleg3 tail gate3 vss vss sg13_lv_nmos w=272u l=0.13u ng=136 $ 136 units

.ends vco_core
