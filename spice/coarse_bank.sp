.subckt coarse_bank outp outn th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 b0 b1 vpin en vdd vss

* GATE RAIL
* The switch and pull-down gates run about 0.1 V below vdd. At 1.26 V a full-vdd
* gate over a source that swings below ground would exceed 1.26 V gate to source.
* A divider of about 390 ohm source impedance feeds the rail, so it recovers in
* about a nanosecond from the charge a switch gate draws. On 8 kohm it took about
* 20 ns, and the on switches' resistance held the frequency 0.3 MHz off meanwhile.
* In standby the divider is off and the rail rises to within about 5 mV of vdd,
* which is safe because the cells' nodes then sit at ground with no swing.
xrrail vdd rail vss rppd w=2u l=3u $ about 420 ohm
xrdiv rail divfoot vss rppd w=1u l=16.5u $ about 4.3 kohm, rail near 0.91 vdd, about 0.25 mA
xmdiv divfoot en vss vss sg13_lv_nmos w=10u l=0.13u ng=5 $ off in standby
xmrail rail vpin vss vss sg13_lv_nmos w=10u l=2u ng=5 $ five pinning-diode fingers, about 12 uA, the only load in standby
xcrail rail vss cap_cmim w=40u l=40u $ about 2.4 pF, holds the rail within about 10 mV while a gate ramp draws from it

* FOLLOWER SUPPLY
* A threshold below vdd, so an off cell's follower never sees 1.26 V drain to
* source while its node dips below ground. Off in standby.
xmfol vdd en fol vss sg13_lv_nmos w=20u l=0.13u ng=10 $ wide, so fol barely moves while a cell restores
xcfol fol vss cap_cmim w=30u l=30u $ about 1.4 pF, takes the restore charge of a cell

* BLEED RETURN
xmsink sink en vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ off in standby, so the floating nodes keep their charge

* TANK WIRING
xcwp outp vss cparasitic c=10f $ estimated bus along 17 cells
xcwn outn vss cparasitic c=10f $ as xcwp

* DRIVERS
xdrv1 en1 th1 rail vss sg13g2_buf_1 $ static line
xdrv2 en2 th2 rail vss sg13g2_buf_1 $ static line
xdrv3 en3 th3 rail vss sg13g2_buf_1 $ static line
xdrv4 en4 th4 rail vss sg13g2_buf_1 $ static line
xdrv5 en5 th5 rail vss sg13g2_buf_1 $ static line
xdrv6 en6 th6 rail vss sg13g2_buf_1 $ static line
xdrv7 en7 th7 rail vss sg13g2_buf_1 $ static line
xdrv8 en8 th8 rail vss sg13g2_buf_1 $ static line
xdrv9 en9 th9 rail vss sg13g2_buf_1 $ static line
xdrv10 en10 th10 rail vss sg13g2_buf_1 $ static line
xdrv11 en11 th11 rail vss sg13g2_buf_1 $ static line
xdrv12 en12 th12 rail vss sg13g2_buf_1 $ static line
xdrv13 en13 th13 rail vss sg13g2_buf_1 $ static line
xdrv14 en14 th14 rail vss sg13g2_buf_1 $ static line
xdrv15 en15 th15 rail vss sg13g2_buf_1 $ static line
xdrvb1 enb1 b1 rail vss sg13g2_buf_1 $ static line
xdrvb0 enb0 b0 rail vss sg13g2_buf_1 $ static line

* CELLS
* Weights in units: th1 to th15 are 4, b1 is 2, b0 is 1.
xcell1 outp outn en1 vpin fol sink vss coarse_bank_cell units=4 $ thermometer
xcell2 outp outn en2 vpin fol sink vss coarse_bank_cell units=4 $ thermometer
xcell3 outp outn en3 vpin fol sink vss coarse_bank_cell units=4 $ thermometer
xcell4 outp outn en4 vpin fol sink vss coarse_bank_cell units=4 $ thermometer
xcell5 outp outn en5 vpin fol sink vss coarse_bank_cell units=4 $ thermometer
xcell6 outp outn en6 vpin fol sink vss coarse_bank_cell units=4 $ thermometer
xcell7 outp outn en7 vpin fol sink vss coarse_bank_cell units=4 $ thermometer
xcell8 outp outn en8 vpin fol sink vss coarse_bank_cell units=4 $ thermometer
xcell9 outp outn en9 vpin fol sink vss coarse_bank_cell units=4 $ thermometer
xcell10 outp outn en10 vpin fol sink vss coarse_bank_cell units=4 $ thermometer
xcell11 outp outn en11 vpin fol sink vss coarse_bank_cell units=4 $ thermometer
xcell12 outp outn en12 vpin fol sink vss coarse_bank_cell units=4 $ thermometer
xcell13 outp outn en13 vpin fol sink vss coarse_bank_cell units=4 $ thermometer
xcell14 outp outn en14 vpin fol sink vss coarse_bank_cell units=4 $ thermometer
xcell15 outp outn en15 vpin fol sink vss coarse_bank_cell units=4 $ thermometer
xcellb1 outp outn enb1 vpin fol sink vss coarse_bank_cell units=2 $ binary
xcellb0 outp outn enb0 vpin fol sink vss coarse_bank_cell units=1 $ binary

.ends coarse_bank

* One cell of the given weight in units. Every device on the floating nodes
* scales with the weight, so the steps stay equal across the binary and
* thermometer cells.
.subckt coarse_bank_cell outp outn sel vpin fol sink vss units=1

* CAPACITORS
xca outp a cap_cmim w={3.45u*units} l=3.0u $ about 16 fF a unit, sets the 5.6 fF step
xcb b outn cap_cmim w={3.45u*units} l=3.0u $ as xca
xcwa a vss cparasitic c={0.6f*units} $ bottom plate and wiring
xcwb b vss cparasitic c={0.6f*units} $ as xcwa

* SWITCH GATE RAMP
* The switch opens over about a nanosecond, so the followers can lift the
* floating nodes as fast as their swing grows and the trough stays near ground.
xrramp sel gate vss rhigh w=0.5u l={5u*4/units} $ about 15 kohm for a 4-unit cell, about 0.7 ns with the switch gate

* SWITCH AND PULL-DOWNS
xmsw a gate b vss sg13_lv_nmos w={6u*units} l=0.13u ng={3*units} $ 810 ohm um, about 135 ohm a unit at 1.1 V gate
xmpda a gate vss vss sg13_lv_nmos w={0.15u*units} l=1u ng={units} $ weak, so the followers win while the switch ramps
xmpdb b gate vss vss sg13_lv_nmos w={0.15u*units} l=1u ng={units} $ as xmpda

* PINNING FOLLOWERS
* Always on, so the trough is held while the switch ramps either way. An on
* cell's nodes sit where the followers balance the pull-downs, about 90 mV.
xmpina fol vpin a vss sg13_lv_nmos w={8u*units} l=0.5u ng={units} $ about 15 uA at a 0 V source, so the trough sits near 75 mV at 1 uA of bleed
xmpinb fol vpin b vss sg13_lv_nmos w={8u*units} l=0.5u ng={units} $ as xmpina

* BLEED SINKS
xmbleeda a vpin sink vss sg13_lv_nmos w={1u*units} l=2u ng={units} $ half of the pinning diode a unit, about 1 uA
xmbleedb b vpin sink vss sg13_lv_nmos w={1u*units} l=2u ng={units} $ as xmbleeda

.ends coarse_bank_cell
