.subckt amp_det outp outn ib en amp_low amp_high vdd vss

* ENABLE
* Both mirror lines are switched at the gate, so no switch sits in a branch.
* The nodes pinned to vdd in standby are released by ensl, which rises over about
* 50 ns and falls at once, so they stay held until ib has charged the mirror gates.
xmdiode ib ib vss vss sg13_lv_nmos w=10u l=2u ng=2 $ takes ib, long for DIBL matching with the string sink
xren en ens vss rppd w=0.5u l=80u $ about 42 kohm
xcen ens vss cap_cmim w=4u l=4u $ about 24 fF, 1 ns with the resistor
xmenbn enb ens vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 $ with xcenb, edges of a few ns
xmenbp enb ens rail rail sg13_lv_pmos w=1u l=0.5u ng=1 $ as xmenbn
xcenb enb vss cap_cmim w=6u l=6u $ about 55 fF, slow edges into the standby switches and the output gates
xmpass ib ens nb vss sg13_lv_nmos w=1u l=0.13u ng=1 $ carries no DC current, so nb equals ib
xmnoff nb enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ holds every NMOS mirror off in standby
xmslowp enslr enb rail rail sg13_lv_pmos w=0.3u l=0.13u ng=1 $ small gate, little feedthrough from enb
xrslow enslr ensl vss rhigh w=0.5u l=75u $ about 200 kohm, 20 ns with xcslow
xmslown ensl enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ fast pin on entry to standby
xcslow ensl vss cap_cmim w=8u l=8u $ about 0.1 pF
xmpoff pb ensl vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ holds every PMOS mirror off in standby

* CELL RAIL
* The kit cells run from about 0.1 V below vdd, as the bank's drivers do, to keep
* their edges under 1.26 V at the fast corner.
xrrail vdd rail vss rppd w=0.5u l=100u $ about 52 kohm, 0.1 V at 2 uA
xmrail rail nb vss vss sg13_lv_nmos w=2u l=2u ng=1 $ 2 uA
xcrail rail vss cap_cmim w=20u l=20u $ about 0.6 pF, holds the rail while an output or enb switches

* PMOS MIRROR
xmpfeed pb nb vss vss sg13_lv_nmos w=5u l=2u ng=1 $ 5 uA
xmpdiode pb pb vdd vdd sg13_lv_pmos w=5u l=2u ng=1 $ 1 uA/um, Vsd near the string source's own

* THRESHOLD STRING
* The thresholds are drops of a copy of ib across rppd below gbias, compared
* through followers of the same kind as the detector's, so vdd and the followers'
* own drop cancel. They track rppd's sheet resistance, which its corners move by
* 10%. At the combined slow and fast corners the followers' process shift takes
* back most of that, but nominal devices with a corner resistor move both
* thresholds by 10%.
xmstring gbias pb vdd vdd sg13_lv_pmos w=10u l=2u ng=2 $ 10 uA, twice the diode
xrlow gbias glow vss rppd w=0.5u l=75.2u $ about 40 kohm, 0.44 V: low threshold at the gates
xrhigh glow ghigh vss rppd w=0.5u l=15.7u $ about 8 kohm, 0.09 V: high over low
xrfoot ghigh vss vss rppd w=0.5u l=6u $ about 3 kohm, lifts ghigh off ground
xcgbias gbias vss cap_cmim w=10u l=10u $ quiet bias for the coupled gates

* INPUT COUPLING
* The gates idle at gbias and swing by k*A with k near 0.88, so the detector's
* thick-oxide gates see the tank but nothing thin-oxide does. Each tank node sees
* 7.7 fF in parallel with 122 kohm at 4.8 GHz (7.4 to 8.4 fF, 113 to 125 kohm
* over the corners).
xccp outp gp cap_cmim w=6.3u l=6.3u $ 60 fF against about 8 fF of gate and resistor
xccn outn gn cap_cmim w=6.3u l=6.3u $ as xccp
xrbp gbias gp vss rhigh w=0.5u l=60u $ about 160 kohm, corner near 15 MHz, under 5 uS of loss at the tank
xrbn gbias gn vss rhigh w=0.5u l=60u $ as xrbp

* TROUGH DETECTOR
* Thick-oxide PMOS followers, body tied to source, catch the lower of the two gates.
xmtp vss gp peak peak sg13_hv_pmos w=5u l=0.45u ng=1 $ weak inversion at the trough
xmtn vss gn peak peak sg13_hv_pmos w=5u l=0.45u ng=1 $ as xmtp
xmtload peak pb vdd vdd sg13_lv_pmos w=2u l=2u ng=1 $ 2 uA, recharges the hold cap after a drop in A
xcpeak peak vss cap_cmim w=10u l=10u $ 150 fF, ripple about 1 mV

* REPLICAS
* One follower a threshold, its gate on the string. A follower that conducts only
* near the trough runs there at several times its average current, so the
* replica runs at that density (one quarter of the width at the same current).
* Its gate-source drop then moves with temperature as the detector's does.
xmrlow vss glow replow replow sg13_hv_pmos w=1.25u l=0.45u ng=1 $ density ratio sets the temperature slope
xmrlowload replow pb vdd vdd sg13_lv_pmos w=2u l=2u ng=1 $ 2 uA, as xmtload
xmrhigh vss ghigh rephigh rephigh sg13_hv_pmos w=1.25u l=0.45u ng=1 $ as xmrlow
xmrhighload rephigh pb vdd vdd sg13_lv_pmos w=2u l=2u ng=1 $ 2 uA, as xmtload

* COMPARATORS
* The trough moves down as A grows, so A is low while peak is above replow,
* and high while peak is below rephigh.
xcmplow peak replow nb ensl enb lowb vdd vss amp_det_cmp
xcmphigh rephigh peak nb ensl enb highb vdd vss amp_det_cmp

* OUTPUTS
xnorlow amp_low enb lowb rail vss sg13g2_nor2_1 $ low in standby
xnorhigh amp_high enb highb rail vss sg13g2_nor2_1 $ low in standby
.ends amp_det

.subckt amp_det_cmp inp inn nb ensl enb outb vdd vss

* INPUT PAIR
* Speed here sets how far A runs past a threshold on a slow ramp, because the
* mirror node leaves a rail before the gain stage turns.
xmtail tail nb vss vss sg13_lv_nmos w=6u l=2u ng=2 $ 6 uA
xmina mir inp tail vss sg13_lv_nmos w=4u l=0.5u ng=2 $ weak inversion, low offset
xminb amp inn tail vss sg13_lv_nmos w=4u l=0.5u ng=2 $ as xmina
xmmir mir mir vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 $ mirror diode
xmmirout amp mir vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 $ mirror output, small gate on amp

* GAIN STAGE
* outb falls when inp is above inn.
xmgain outb amp vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 $ twice the mirror, so the stage sits at 6 uA when balanced
xmsink outb nb vss vss sg13_lv_nmos w=6u l=2u ng=2 $ 6 uA

* STANDBY
* The gain stage is turned off at its gate before outb is pulled down, so no path
* from vdd to vss is left when the mirrors stop.
xmampoff amp ensl vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ holds xmgain off
xmoutoff outb enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ defined level in standby
xcout outb vss cap_cmim w=4u l=4u $ about 24 fF, keeps feedthrough from enb off the rails
.ends amp_det_cmp
