* Proportional varactor units, low gear and acquisition, each in two equal halves

.subckt prop_bank outp outn pla plb paa pab en vdd vss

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
* One driver a half, same load on each, slowed to an RC of about 0.2 ns as the
* fine bank's lines are.
xdrvla drvla pla vdd vss sg13g2_buf_1
xrsla drvla ctrla vss rppd w=0.5u l=3.8u $ about 2 kohm with the half's own load
xcsla ctrla vss cap_cmim w=8.16u l=8.16u $ 100 fF
xdrvlb drvlb plb vdd vss sg13g2_buf_1
xrslb drvlb ctrlb vss rppd w=0.5u l=3.8u $ about 2 kohm with the half's own load
xcslb ctrlb vss cap_cmim w=8.16u l=8.16u $ 100 fF
xdrvaa drvaa paa vdd vss sg13g2_buf_1
xrsaa drvaa ctrlaa vss rppd w=0.5u l=3.0u $ about 1.6 kohm with the half's own load
xcsaa ctrlaa vss cap_cmim w=8.16u l=8.16u $ 100 fF
xdrvab drvab pab vdd vss sg13g2_buf_1
xrsab drvab ctrlab vss rppd w=0.5u l=3.0u $ about 1.6 kohm with the half's own load
xcsab ctrlab vss cap_cmim w=8.16u l=8.16u $ 100 fF

* LOW GEAR
* The two halves are the same cell so that a gear shift, which parks one on
* and one off, leaves the average frequency where it was.
xla outp outn ctrla vbias vss prop_bank_low
xlb outp outn ctrlb vbias vss prop_bank_low

* ACQUISITION
xaa0 outp outn ctrlaa vbias vss prop_bank_acq
xab0 outp outn ctrlab vbias vss prop_bank_acq

.ends prop_bank

* LOW-GEAR HALF
* The fine LSB cell with a longer bias resistor, whose extra capacitance
* pads the gate node and trims the step to 0.125 MHz.
.subckt prop_bank_low outp outn ctrl vbias vss
xcp outp gp cap_cmim w=1.14u l=1.14u $ minimum MIM, 2.1 fF
xcn outn gn cap_cmim w=1.14u l=1.14u $ minimum MIM, 2.1 fF
xrp gp vbias vss rhigh w=0.5u l=27u $ about 80 kohm, sets the half step
xrn gn vbias vss rhigh w=0.5u l=27u $ about 80 kohm, sets the half step
xmp ctrl gp ctrl vss sg13_lv_nmos w=0.15u l=0.13u ng=1 rfmode=1 $ minimum device
xmn ctrl gn ctrl vss sg13_lv_nmos w=0.15u l=0.13u ng=1 rfmode=1 $ minimum device
.ends prop_bank_low

* ACQUISITION HALF
* Four quarters share one gate node a side, so the varactor pair is one kit
* device carrying the count in its own multiplier. Coupling ratio about 0.59
* in the off state.
.subckt prop_bank_acq outp outn ctrl vbias vss
xu0 outp outn gp gn vbias vss prop_bank_acq_quarter
xu1 outp outn gp gn vbias vss prop_bank_acq_quarter
xu2 outp outn gp gn vbias vss prop_bank_acq_quarter
xu3 outp outn gp gn vbias vss prop_bank_acq_quarter
xmp ctrl gp ctrl vss sg13_lv_nmos w=0.4u l=0.5u ng=1 m=4 rfmode=1 $ long channel for the on/off ratio
xmn ctrl gn ctrl vss sg13_lv_nmos w=0.4u l=0.5u ng=1 m=4 rfmode=1 $ long channel for the on/off ratio
.ends prop_bank_acq

* ACQUISITION QUARTER
.subckt prop_bank_acq_quarter outp outn gp gn vbias vss
xcp outp gp cap_cmim w=1.7u l=1.7u $ 4.6 fF, sized with the varactor for 1 MHz
xcn outn gn cap_cmim w=1.7u l=1.7u $ 4.6 fF, sized with the varactor for 1 MHz
xrp gp vbias vss rhigh w=0.5u l=40u $ about 120 kohm, keeps the tank loss small
xrn gn vbias vss rhigh w=0.5u l=40u $ about 120 kohm, keeps the tank loss small
.ends prop_bank_acq_quarter
