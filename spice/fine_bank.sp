* Fine varactor bank, 8-bit binary, code bit 1 raises the frequency

.subckt fine_bank outp outn f0 f1 f2 f3 f4 f5 f6 f7 en vdd vss

* MID-SUPPLY BIAS
* A code change kicks charge into vbias through the varactors and gate resistors.
* The divider is stiff enough to bring vbias back within 1 mV in about 10 ns, and
* en switches it off in standby, where the keeper holds vdd/2.
xinven enb en vdd vss sg13g2_inv_1
xswtop top enb vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12 $ about 2% of the leg, on-resistance matched to the bottom switch
xrtop top vbias vss rppd w=1u l=10u $ about 2.6 kohm, 0.22 mA through the divider
xrbottom vbias bottom vss rppd w=1u l=10u $ equal to the top leg for vdd/2
xswbottom bottom en vss vss sg13_lv_nmos w=8u l=0.13u ng=4 $ about 2% of the leg
xrkeeptop vdd vbias vss rhigh w=0.5u l=400u $ about 1.3 Mohm, 0.46 uA in standby
xrkeepbottom vbias vss vss rhigh w=0.5u l=400u $ equal to the top keeper
xcbias vbias vss cap_cmim w=10u l=10u $ 150 fF, shunts the second-harmonic current from the gate resistors

* DRIVERS
* Each line is slowed to an RC of about 0.2 ns. The rfmode=1 varactors carry the
* kit's NQS channel, and a bare 30 ps driver edge stopped the transient on a time
* step too small at the fast corner; the slower edge also kicks the tank less.
xdrv0 drv0 f0 vdd vss sg13g2_buf_1
xrs0 drv0 ctrl0 vss rppd w=0.5u l=3.8u $ about 2 kohm with the line's own load
xcs0 ctrl0 vss cap_cmim w=8.16u l=8.16u $ 100 fF, dominates the varactor load
xdrv1 drv1 f1 vdd vss sg13g2_buf_1
xrs1 drv1 ctrl1 vss rppd w=0.5u l=3.8u $ about 2 kohm with the line's own load
xcs1 ctrl1 vss cap_cmim w=8.16u l=8.16u $ 100 fF, dominates the varactor load
xdrv2 drv2 f2 vdd vss sg13g2_buf_1
xrs2 drv2 ctrl2 vss rppd w=0.5u l=3.8u $ about 2 kohm with the line's own load
xcs2 ctrl2 vss cap_cmim w=8.16u l=8.16u $ 100 fF, dominates the varactor load
xdrv3 drv3 f3 vdd vss sg13g2_buf_1
xrs3 drv3 ctrl3 vss rppd w=0.5u l=3.6u $ about 1.9 kohm with the line's own load
xcs3 ctrl3 vss cap_cmim w=8.16u l=8.16u $ 100 fF, dominates the varactor load
xdrv4 drv4 f4 vdd vss sg13g2_buf_1
xrs4 drv4 ctrl4 vss rppd w=0.5u l=3.4u $ about 1.8 kohm with the line's own load
xcs4 ctrl4 vss cap_cmim w=8.16u l=8.16u $ 100 fF, dominates the varactor load
xdrv5 drv5 f5 vdd vss sg13g2_buf_1
xrs5 drv5 ctrl5 vss rppd w=0.5u l=3.0u $ about 1.6 kohm with the line's own load
xcs5 ctrl5 vss cap_cmim w=8.16u l=8.16u $ 100 fF, dominates the varactor load
xdrv6 drv6 f6 vdd vss sg13g2_buf_1
xrs6 drv6 ctrl6 vss rppd w=0.5u l=2.5u $ about 1.35 kohm with the line's own load
xcs6 ctrl6 vss cap_cmim w=8.16u l=8.16u $ 100 fF, dominates the varactor load
xdrv7 drv7 f7 vdd vss sg13g2_buf_1
xrs7 drv7 ctrl7 vss rppd w=1u l=3.8u $ about 1 kohm with the line's own load
xcs7 ctrl7 vss cap_cmim w=8.16u l=8.16u $ 100 fF, dominates the varactor load

* BITS
* Each bit's units share one gate node a side, so its varactor pair is one kit
* device whose own multiplier carries the unit count. Fingers would not do:
* the RF model card scales its fringe and charge length with ng.
xb0_0 outp outn ctrl0 vbias vss fine_bank_bit0
xb1_0 outp outn ctrl1 vbias vss fine_bank_bit1
xb2_0 outp outn ctrl2 vbias vss fine_bank_bit2
xb3_0 outp outn ctrl3 vbias vss fine_bank_bit3
xb4_0 outp outn ctrl4 vbias vss fine_bank_bit4
xb5_0 outp outn ctrl5 vbias vss fine_bank_bit5
xb6_0 outp outn ctrl6 vbias vss fine_bank_bit6
xb7_0 outp outn ctrl7 vbias vss fine_bank_bit7

.ends fine_bank

* LSB UNIT
* The bias resistor's own capacitance is part of the gate node, so its length
* also sets the step. About 0.13 fF a side at 0.53 V tank amplitude.
.subckt fine_bank_unit1 outp outn gp gn vbias vss
xcp outp gp cap_cmim w=1.14u l=1.14u $ minimum MIM, 2.1 fF
xcn outn gn cap_cmim w=1.14u l=1.14u $ minimum MIM, 2.1 fF
xrp gp vbias vss rhigh w=0.5u l=20u $ about 60 kohm, 0.2 ns gate time constant
xrn gn vbias vss rhigh w=0.5u l=20u $ about 60 kohm, 0.2 ns gate time constant
.ends fine_bank_unit1

* EIGHT-LSB UNIT
.subckt fine_bank_unit8 outp outn gp gn vbias vss
xcp outp gp cap_cmim w=1.8u l=1.8u $ 5.1 fF, sized with the varactor for 8 LSB
xcn outn gn cap_cmim w=1.8u l=1.8u $ 5.1 fF, sized with the varactor for 8 LSB
xrp gp vbias vss rhigh w=0.5u l=40u $ about 120 kohm, keeps the tank loss small
xrn gn vbias vss rhigh w=0.5u l=40u $ about 120 kohm, keeps the tank loss small
.ends fine_bank_unit8

.subckt fine_bank_bit0 outp outn ctrl vbias vss
xu0 outp outn gp gn vbias vss fine_bank_unit1
xmp ctrl gp ctrl vss sg13_lv_nmos w=0.15u l=0.13u ng=1 rfmode=1 $ minimum device, 0.5 fF swing a unit
xmn ctrl gn ctrl vss sg13_lv_nmos w=0.15u l=0.13u ng=1 rfmode=1 $ minimum device, 0.5 fF swing a unit
.ends fine_bank_bit0

.subckt fine_bank_bit1 outp outn ctrl vbias vss
xu0 outp outn gp gn vbias vss fine_bank_unit1
xu1 outp outn gp gn vbias vss fine_bank_unit1
xmp ctrl gp ctrl vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=2 rfmode=1
xmn ctrl gn ctrl vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=2 rfmode=1
.ends fine_bank_bit1

.subckt fine_bank_bit2 outp outn ctrl vbias vss
xu0 outp outn gp gn vbias vss fine_bank_unit1
xu1 outp outn gp gn vbias vss fine_bank_unit1
xu2 outp outn gp gn vbias vss fine_bank_unit1
xu3 outp outn gp gn vbias vss fine_bank_unit1
xmp ctrl gp ctrl vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4 rfmode=1
xmn ctrl gn ctrl vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4 rfmode=1
.ends fine_bank_bit2

.subckt fine_bank_bit3 outp outn ctrl vbias vss
xu0 outp outn gp gn vbias vss fine_bank_unit8
xmp ctrl gp ctrl vss sg13_lv_nmos w=0.42u l=0.5u ng=1 rfmode=1 $ long channel for the on/off ratio, coupling ratio about 0.62 off
xmn ctrl gn ctrl vss sg13_lv_nmos w=0.42u l=0.5u ng=1 rfmode=1 $ long channel for the on/off ratio, coupling ratio about 0.62 off
.ends fine_bank_bit3

.subckt fine_bank_bit4 outp outn ctrl vbias vss
xu0 outp outn gp gn vbias vss fine_bank_unit8
xu1 outp outn gp gn vbias vss fine_bank_unit8
xmp ctrl gp ctrl vss sg13_lv_nmos w=0.42u l=0.5u ng=1 m=2 rfmode=1
xmn ctrl gn ctrl vss sg13_lv_nmos w=0.42u l=0.5u ng=1 m=2 rfmode=1
.ends fine_bank_bit4

.subckt fine_bank_bit5 outp outn ctrl vbias vss
xu0 outp outn gp gn vbias vss fine_bank_unit8
xu1 outp outn gp gn vbias vss fine_bank_unit8
xu2 outp outn gp gn vbias vss fine_bank_unit8
xu3 outp outn gp gn vbias vss fine_bank_unit8
xmp ctrl gp ctrl vss sg13_lv_nmos w=0.42u l=0.5u ng=1 m=4 rfmode=1
xmn ctrl gn ctrl vss sg13_lv_nmos w=0.42u l=0.5u ng=1 m=4 rfmode=1
.ends fine_bank_bit5

.subckt fine_bank_bit6 outp outn ctrl vbias vss
xu0 outp outn gp gn vbias vss fine_bank_unit8
xu1 outp outn gp gn vbias vss fine_bank_unit8
xu2 outp outn gp gn vbias vss fine_bank_unit8
xu3 outp outn gp gn vbias vss fine_bank_unit8
xu4 outp outn gp gn vbias vss fine_bank_unit8
xu5 outp outn gp gn vbias vss fine_bank_unit8
xu6 outp outn gp gn vbias vss fine_bank_unit8
xu7 outp outn gp gn vbias vss fine_bank_unit8
xmp ctrl gp ctrl vss sg13_lv_nmos w=0.42u l=0.5u ng=1 m=8 rfmode=1
xmn ctrl gn ctrl vss sg13_lv_nmos w=0.42u l=0.5u ng=1 m=8 rfmode=1
.ends fine_bank_bit6

.subckt fine_bank_bit7 outp outn ctrl vbias vss
xu0 outp outn gp gn vbias vss fine_bank_unit8
xu1 outp outn gp gn vbias vss fine_bank_unit8
xu2 outp outn gp gn vbias vss fine_bank_unit8
xu3 outp outn gp gn vbias vss fine_bank_unit8
xu4 outp outn gp gn vbias vss fine_bank_unit8
xu5 outp outn gp gn vbias vss fine_bank_unit8
xu6 outp outn gp gn vbias vss fine_bank_unit8
xu7 outp outn gp gn vbias vss fine_bank_unit8
xu8 outp outn gp gn vbias vss fine_bank_unit8
xu9 outp outn gp gn vbias vss fine_bank_unit8
xu10 outp outn gp gn vbias vss fine_bank_unit8
xu11 outp outn gp gn vbias vss fine_bank_unit8
xu12 outp outn gp gn vbias vss fine_bank_unit8
xu13 outp outn gp gn vbias vss fine_bank_unit8
xu14 outp outn gp gn vbias vss fine_bank_unit8
xu15 outp outn gp gn vbias vss fine_bank_unit8
xmp ctrl gp ctrl vss sg13_lv_nmos w=0.42u l=0.5u ng=1 m=16 rfmode=1
xmn ctrl gn ctrl vss sg13_lv_nmos w=0.42u l=0.5u ng=1 m=16 rfmode=1
.ends fine_bank_bit7
