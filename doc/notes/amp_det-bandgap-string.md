# amp_det: bandgap-type string current, kept out of the design

The thresholds of the present detector follow rppd's sheet resistance (design note "amp_det: thresholds at a resistor corner"). A reference inside the block was designed to take that out. Two pnpMPA at one to eight run at equal current, an amplifier biased from ib holds their branch nodes together, and each branch carries VBE/R1 plus the PTAT current that the VBE difference drives through R2 (both rppd). The string mirrors twice that current from the reference's gate line, so each threshold becomes VBE times a ratio of rppd resistors plus a PTAT part. A start-up clamps the gate line to a PMOS diode biased from ib while the core carries less than half its current, a small precharge keeps the branch nodes above ground at wake, and every line is pinned in standby, where the reference draws nothing. While on, the block drew 118 µA at tt against 46 µA before.

The thresholds then met their windows everywhere they were run (A rising, schematic):

| corner | low (V) | high (V) | testbench |
|---|---|---|---|
| tt, 25 °C and 65 °C | 0.456, 0.454 | 0.582, 0.583 | amplitude detector testbench |
| slow, 125 °C and 85 °C | 0.445, 0.451 | 0.573, 0.573 | amplitude detector testbench |
| fast, −40 °C and 0 °C | 0.465, 0.464 | 0.590, 0.592 | amplitude detector testbench |
| tt with the wcs and bcs resistor and capacitor models and their two crossings, 25 °C | 0.449 to 0.463 | 0.574 to 0.591 | a wake testbench with a rising ramp |

With A falling the high threshold read 0.560 V at slow and 125 °C, 3 mV inside the window.

It was not kept, because the tank decks that start with amp_en high could no longer find their operating point. In `make loop-codes` on a merge of it, the tail search deck at fast found the matrix singular at the detector's gbias, and dynamic and then true gmin stepping failed. At tt dynamic gmin stepping failed and source stepping was needed. The bench accepts only an operating point that dynamic gmin stepping recovers, so the search failed at every corner. The reference's core has a second state with no current, and with amp_en high from t = 0 the operating point sits on the start-up's edge. The start-up must give the operating point one solution before the reference can go in.

Neither design has settled at the first read in WAKE, 8 logic cycles (104.6 ns) after amp_en. In a wake testbench from the standby state with A held at 0.52 V, 100 ns after en the string of the present design was 5.1% low at tt and amp_high still read high, and with the reference amp_high read high at tt, at slow and at the wcs resistor corner, where the trough hold node needed 153 to 197 ns. The bias leg that feeds the detector comes up with amp_en, and the hold node recharges from its standby level through a 2 µA pull-up. The WAKE nudge can then step the tail code down when it should hold.

The reference's netlist is kept here for that attempt. Its string mirror replaced `xmstring`'s gate on pb with vg, `xrhigh` grew from 15.7 to 17.3 µm, and the instance was `xref nb ensl enb vg vdd vss amp_det_ref` inside amp_det.

```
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
```
