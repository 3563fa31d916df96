.subckt coarse_bank outp outn th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 b0 b1 vpin vdd vss

* GATE RAIL
* The switch and pull-down gates run about 0.1 V below vdd. At 1.26 V a full-vdd
* gate over a source that swings below ground would exceed 1.26 V gate to source.
xrrail vdd rail vss rppd w=0.5u l=9.5u $ about 5 kohm, 0.1 V at the sink current
xmrail rail vpin vss vss sg13_lv_nmos w=10u l=2u ng=5 $ 5 x the pinning diode, about 12 uA with the drain high
xcrail rail vss cap_cmim w=20u l=20u $ holds the rail while a cell switches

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
xcell1 outp outn en1 vpin rail vss coarse_bank_cell units=4 $ thermometer
xcell2 outp outn en2 vpin rail vss coarse_bank_cell units=4 $ thermometer
xcell3 outp outn en3 vpin rail vss coarse_bank_cell units=4 $ thermometer
xcell4 outp outn en4 vpin rail vss coarse_bank_cell units=4 $ thermometer
xcell5 outp outn en5 vpin rail vss coarse_bank_cell units=4 $ thermometer
xcell6 outp outn en6 vpin rail vss coarse_bank_cell units=4 $ thermometer
xcell7 outp outn en7 vpin rail vss coarse_bank_cell units=4 $ thermometer
xcell8 outp outn en8 vpin rail vss coarse_bank_cell units=4 $ thermometer
xcell9 outp outn en9 vpin rail vss coarse_bank_cell units=4 $ thermometer
xcell10 outp outn en10 vpin rail vss coarse_bank_cell units=4 $ thermometer
xcell11 outp outn en11 vpin rail vss coarse_bank_cell units=4 $ thermometer
xcell12 outp outn en12 vpin rail vss coarse_bank_cell units=4 $ thermometer
xcell13 outp outn en13 vpin rail vss coarse_bank_cell units=4 $ thermometer
xcell14 outp outn en14 vpin rail vss coarse_bank_cell units=4 $ thermometer
xcell15 outp outn en15 vpin rail vss coarse_bank_cell units=4 $ thermometer
xcellb1 outp outn enb1 vpin rail vss coarse_bank_cell units=2 $ binary
xcellb0 outp outn enb0 vpin rail vss coarse_bank_cell units=1 $ binary

.ends coarse_bank

* One cell of the given weight in units. Every device on the floating nodes
* scales with the weight, so the steps stay equal across the binary and
* thermometer cells.
.subckt coarse_bank_cell outp outn en vpin rail vss units=1

* CAPACITORS
xca outp a cap_cmim w={3.45u*units} l=3.0u $ about 16 fF a unit, sets the 5.6 fF step
xcb b outn cap_cmim w={3.45u*units} l=3.0u $ as xca
xcwa a vss cparasitic c={0.6f*units} $ bottom plate and wiring
xcwb b vss cparasitic c={0.6f*units} $ as xcwa

* SWITCH AND PULL-DOWNS
xmsw a en b vss sg13_lv_nmos w={6u*units} l=0.13u ng={3*units} $ 810 ohm um, about 135 ohm a unit at 1.1 V gate
xmpda a en vss vss sg13_lv_nmos w={0.5u*units} l=0.13u ng={units} $ sets DC only, kept small for the off capacitance
xmpdb b en vss vss sg13_lv_nmos w={0.5u*units} l=0.13u ng={units} $ as xmpda

* PINNING FOLLOWERS
* The follower drains hang on an inverter from the rail rather than on vdd. An on
* cell then holds them at ground, and an off cell keeps drain to source under
* 1.26 V while its node dips just below ground.
xdrain pin en rail vss sg13g2_inv_1 $ carries only the bleed current
xmpina pin vpin a vss sg13_lv_nmos w={2u*units} l=2u ng={units} $ copy of the pinning diode a unit, about 2 uA at a 0 V source
xmpinb pin vpin b vss sg13_lv_nmos w={2u*units} l=2u ng={units} $ as xmpina

* BLEED SINKS
xmbleeda a vpin vss vss sg13_lv_nmos w={0.3u*units} l=6u ng={units} $ 1/20 of the pinning diode a unit, 100 to 150 nA
xmbleedb b vpin vss vss sg13_lv_nmos w={0.3u*units} l=6u ng={units} $ as xmbleeda

.ends coarse_bank_cell
