.subckt amp_det outp outn ib en amp_low amp_high vdd vss

* ENABLE
* Every mirror line is switched at the gate, so no switch sits in a branch.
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
* The thresholds are drops below gbias, compared through followers of the same
* kind as the detector's, so vdd and the followers' own drop cancel. The string
* current is the reference's own, made across rppd, so each drop is a fixed
* fraction of the reference's 1.2 V and no longer follows the sheet resistance.
xref nb ensl enb vg vdd vss amp_det_ref
xmstring gbias vg vdd vdd sg13_lv_pmos w=10u l=2u ng=2 $ twice a reference branch, about 11 uA
xrlow gbias glow vss rppd w=0.5u l=75.2u $ about 40 kohm, 0.43 V: low threshold at the gates
xrhigh glow ghigh vss rppd w=0.5u l=17.3u $ about 9 kohm, 0.1 V: high over low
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

.subckt amp_det_ref nb ensl enb vg vdd vss

* CORE
* Both branches carry the same current while the amplifier holds va at vb, so
* the two pnp run at equal current and R2 carries their VBE difference. Each
* branch current is VBE/R1 plus that PTAT part, both across rppd.
xmcorea va vg vdd vdd sg13_lv_pmos w=5u l=2u ng=1 $ about 5.5 uA, near the pb diode's 1 uA/um
xmcoreb vb vg vdd vdd sg13_lv_pmos w=5u l=2u ng=1 $ as xmcorea
xr1a va vss vss rppd w=0.5u l=488u $ about 254 kohm, sets the CTAT part
xr1b vb vss vss rppd w=0.5u l=488u $ as xr1a
xr2 vb ve2 vss rppd w=0.5u l=42.1u $ about 22 kohm, sets the PTAT part
xq1 vss vss va pnpMPA a=2p p=6u $ unit
xcva va vss cap_cmim w=4u l=4u $ about 24 fF, matches the pnp array behind vb so both nodes rise together
xq2a vss vss ve2 pnpMPA a=2p p=6u $ eight units, one to eight with xq1
xq2b vss vss ve2 pnpMPA a=2p p=6u
xq2c vss vss ve2 pnpMPA a=2p p=6u
xq2d vss vss ve2 pnpMPA a=2p p=6u
xq2e vss vss ve2 pnpMPA a=2p p=6u
xq2f vss vss ve2 pnpMPA a=2p p=6u
xq2g vss vss ve2 pnpMPA a=2p p=6u
xq2h vss vss ve2 pnpMPA a=2p p=6u

* AMPLIFIER
* vg rises when vb is above va. The load diode runs at the core's density, so
* its drain sits near vg and the systematic offset stays small.
xmtail tail nb vss vss sg13_lv_nmos w=8u l=2u ng=2 $ 8 uA, 1 uA/um as the ib diode
xmina mir vb tail vss sg13_lv_nmos w=4u l=1u ng=2 $ weak inversion, low offset
xminb vg va tail vss sg13_lv_nmos w=4u l=1u ng=2 $ as xmina
xmmir mir mir vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ 4 uA, core density
xmmirout vg mir vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ as xmmir

* START-UP
* While the core carries less than half its current, y is low and x is high,
* and the start-up switch ties vg to a diode that ib biases at the core's own
* density. The core has no state without current, and the start brings it to
* within the resistor's spread of its final current before the amplifier takes
* over. A plain pull-down of vg overshot, because va lags the core current.
* The switches gated by enb draw through xrsw, so an undershoot of enb while
* they conduct stays within vdd of their sources.
xrsw vdd vsw vss rppd w=0.5u l=20u $ about 10 kohm, drops about 0.1 V once the switches below conduct
xmsupp xr enb vsw vsw sg13_lv_pmos w=0.5u l=0.13u ng=1 $ switch, off in standby
xrsup xr x vss rhigh w=0.5u l=75u $ about 200 kohm, 6 uA into xmsense while running
xmsc y vg vdd vdd sg13_lv_pmos w=1u l=2u ng=1 $ copy of a branch, 1 uA when running
xmsy y nb vss vss sg13_lv_nmos w=0.5u l=2u ng=1 $ 0.5 uA
xcy y vss cap_cmim w=6u l=6u $ about 54 fF, keeps the clamp about 15 ns past half current, until va and vb have risen
xmsyoff y enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ y low in standby
xmsense x y vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 $ holds x low while y is high, narrow so the rise of y does not lift x past vdd
xmsuoff x enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ x low in standby
xcx x vss cap_cmim w=4u l=4u $ about 24 fF, slows x so its rise does not lift vg past vdd
xmsu vg x vgd vss sg13_lv_nmos w=4u l=0.13u ng=2 $ start-up switch
xmsd vgd vgd vdd vdd sg13_lv_pmos w=40u l=2u ng=8 $ 1 uA/um, as the core
xmsink vgd nb vss vss sg13_lv_nmos w=40u l=2u ng=8 $ 40 uA, discharges vg in about 10 ns

* PRECHARGE
* As vg falls, its coupling through the core and amplifier gates would pull va
* and vb below ground, and the core devices' drains would then sit more than vdd
* from their sources. A small current lifts both nodes from en until ensl
* releases vg, and R1 has taken it back out before the read.
xmpren pren enb vsw vsw sg13_lv_pmos w=0.5u l=0.13u ng=1 $ off in standby
xmpra pra ensl pren vsw sg13_lv_pmos w=0.5u l=0.13u ng=1 $ off once ensl is up, as xmvgoff
xrpra pra va vss rhigh w=0.5u l=300u $ about 0.8 Mohm, about 1 uA
xmprb prb ensl pren vsw sg13_lv_pmos w=0.5u l=0.13u ng=1 $ as xmpra
xrprb prb vb vss rhigh w=0.5u l=300u $ as xrpra

* STANDBY
xmvgoff vg ensl vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ core off in standby, released with the other PMOS lines
.ends amp_det_ref
