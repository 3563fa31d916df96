.subckt clock_rail en hold rail vdd vss

* ENABLE
* en is slowed to several nanoseconds before it reaches a gate on vdd. A 30 ps
* edge kicks the inverter's output past the rails, and at the fast corner vdd
* is itself the thin-oxide limit.
xren en ens vss rppd w=0.5u l=190u $ about 100 kohm, with xcen and the gates about 8 ns
xcen ens vss cap_cmim w=8.5u l=8.5u $ about 110 fF, in place of the bleed's gate that was on ens
xmenn enb ens vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ drives the header gate and the copy inverter
xmenp enb ens vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ drives the header gate and the copy inverter

* The bleed and the fixed load take a full-swing copy of the enable. On the
* slowed enable itself the bleed's current crept for some 80 ns after wake.
xmonn on enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ bleed and fixed load gates only
xmonp on enb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ bleed and fixed load gates only

* DROP
* The rail sits about 0.25 V below vdd at the fast corner and about 0.15 V at
* the slow one, so the drop is largest where the kit cells' own edges overshoot
* most. Two bleeds share it. A saturated NMOS with its gate at vdd grows with
* mobility in the cold, and alone it left the rail at 0.94 V with slow
* transistors at 1.14 V and -40 C, where stage 1 divided by three. The larger
* bleed's gate sits a little above threshold, so its current falls with slow
* transistors, low supply and cold together, and the rail stays above 1.03 V
* there while the three corners keep their levels within about 20 mV.
* A resistor bleed gave the same drop at every corner and left too little
* rail for stage 1 at slow.
* The resistor is kept low so that the rail settles within about 2 ns of a
* load step, and the fixed load keeps the stages' own share of the drop.
xmhead top enb vdd vdd sg13_lv_pmos w=40u l=0.13u ng=20 $ header, under 10 mV at 1.2 mA
xrdrop top rail vss rppd w=8u l=3.2u $ about 125 ohm
xmbleed rail on vss vss sg13_lv_nmos w=1u l=1u ng=4 $ the part that follows the supply at every corner
xmbleedlow rail bg vss vss sg13_lv_nmos w=110u l=1u ng=10 $ near threshold, most of the drop
xrfix rail hf vss rhigh w=1u l=6u $ about 0.11 mA, the stages' running current
xmfix hf on vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ off in standby

* BLEED GATE
* Eleven equal rppd units below a small PMOS, the gate at the fourth from the
* bottom, about 0.36 of vdd. The units fix the ratio whatever their end
* resistance. The PMOS drops more with slow transistors and when hot, which
* lowers the bleed there and keeps the rail up with slow transistors at 125 C.
* The units are about 1 kohm, so the gate follows the header within about
* 2 ns at wake and the rail does not overshoot.
xmbgsw bgtop enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ part of the divider, not a bare switch
xrbg0 bgtop u1 vss rppd w=1u l=3.5u $ about 1 kohm a unit
xrbg1 u1 u2 vss rppd w=1u l=3.5u
xrbg2 u2 u3 vss rppd w=1u l=3.5u
xrbg3 u3 u4 vss rppd w=1u l=3.5u
xrbg4 u4 u5 vss rppd w=1u l=3.5u
xrbg5 u5 u6 vss rppd w=1u l=3.5u
xrbg6 u6 bg vss rppd w=1u l=3.5u
xrbg7 bg d1 vss rppd w=1u l=3.5u
xrbg8 d1 d2 vss rppd w=1u l=3.5u
xrbg9 d2 d3 vss rppd w=1u l=3.5u
xrbg10 d3 vss vss rppd w=1u l=3.5u

* RESET LOAD
* While the stages are held in reset the rail carries a dummy of their running
* current, so its level and the stages' delay do not move at the release.
* The dummy is rhigh because its negative temperature coefficient offsets its
* process spread between slow (125 C) and fast (-40 C). An rppd dummy drew
* 33% more at fast than at slow, against 5% more for the stages. xmhen keeps
* its gate on ens. hold's 30 ps edge pulls hs below ground, and with the gate
* on the full-swing enable the stress bench read 1.287 V across xmhen.
xrhold rail hl vss rhigh w=1u l=8.8u $ about 13 kohm, 73 to 85 uA
xmhold hl hold hs vss sg13_lv_nmos w=2u l=0.13u ng=1 $ off once the stages run
xmhen hs ens vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ off in standby, in triode, so the slow ens barely moves the dummy

* STANDBY LEVEL
* With the header off, a PMOS diode holds the rail a threshold below vdd, so
* the stages never switch from vdd while the last clock edges reach them.
xmdiode rail rail vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ off while the header holds the rail

* DECOUPLING
xc1 rail vss cap_cmim w=50u l=50u $ 3.75 pF
xc2 rail vss cap_cmim w=50u l=50u $ 3.75 pF
xc3 rail vss cap_cmim w=50u l=50u $ 3.75 pF
xc4 rail vss cap_cmim w=50u l=50u $ 3.75 pF, with the others 15 pF, which holds the dip at the release to about 2.5 mV
.ends clock_rail
