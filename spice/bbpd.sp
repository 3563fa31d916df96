.subckt bbpd ref div sel_low sel_acq up pla plb paa pab vdd vss

* INPUT BUFFERS
* Both inputs go through the same cell, so the pins load their drivers alike
* and the two paths start with the same delay.
XIREF clock ref vdd vss sg13g2_buf_8                        $ drives the sense amplifier clock and the delay chain
XIDIV sample div vdd vss sg13g2_buf_8                       $ same cell as the reference path for matched delay
XCW1 clock vss cparasitic c=3f                               $ clock wire to six gates
XCW2 sample vss cparasitic c=3f                              $ same wire as the clock net

* SAMPLE NET LOAD
* The sample net carries a copy of the clock net's gates, so both buffers see
* the same load. The extra gate (XMK) delays the sample edge by the sense
* amplifier's aperture, about 15 ps at tt, to centre the flip point.
XMDA vdd sample vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1      $ copy of a precharge gate
XMDB vdd sample vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1      $ copy of a precharge gate
XMDC vdd sample vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1        $ copy of an internal precharge gate
XMDD vdd sample vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1        $ copy of an internal precharge gate
XMDT vss sample vss vss sg13_lv_nmos w=8u l=0.13u ng=8      $ copy of the tail gate
XDDUM sample_dummy sample vdd vss sg13g2_inv_1              $ copy of the delay chain input
XMK vss sample vss vss sg13_lv_nmos w=8u l=0.54u ng=2       $ aperture trim, about 45 fF

* THRESHOLD REFERENCE
* The divider is compared with a level one PMOS threshold below vdd. A
* mid-supply level would leave the input pair near its own threshold and
* stretch the sampling aperture over tens of picoseconds.
XMRP threshold threshold vdd vdd sg13_lv_pmos w=4u l=1u ng=1    $ wide diode runs near its threshold
XMRN threshold vdd vss vss sg13_lv_nmos w=0.15u l=20u ng=1      $ weak sink of a few microamps
XCR threshold vss cap_cmim w=20u l=20u                       $ about 0.6 pF holds kickback to a few millivolts

* STRONGARM SENSE AMPLIFIER
XMT tail clock vss vss sg13_lv_nmos w=8u l=0.13u ng=8       $ wide tail shortens the integration window
XMIA nodea sample tail vss sg13_lv_nmos w=4u l=0.13u ng=4   $ input pair, wide for a short aperture
XMIB nodeb threshold tail vss sg13_lv_nmos w=4u l=0.13u ng=4 $ matched to the sample side
XMNA early_n late_n nodea vss sg13_lv_nmos w=2u l=0.13u ng=2 $ cross-coupled regeneration
XMNB late_n early_n nodeb vss sg13_lv_nmos w=2u l=0.13u ng=2 $ cross-coupled regeneration
XMPA early_n late_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2  $ holds the high side after regeneration
XMPB late_n early_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2  $ holds the high side after regeneration
XMSA early_n clock vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1   $ output precharge
XMSB late_n clock vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1    $ output precharge
XMSC nodea clock vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1       $ internal precharge, also holds the node against input kick
XMSD nodeb clock vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1       $ internal precharge, also holds the node against input kick
XCW3 early_n vss cparasitic c=1f                             $ output wire
XCW4 late_n vss cparasitic c=1f                              $ output wire

* SR LATCH
* One inverter isolates each sense amplifier output from the latch. With the
* NAND latch on the outputs directly, the flip point moved 2.8 ps towards the
* previous decision. Here it moves 0.9 ps.
XBE early early_n vdd vss sg13g2_inv_1                      $ same load on both outputs
XBL late late_n vdd vss sg13g2_inv_1                        $ same load on both outputs
XLS decision_n late decision vdd vss sg13g2_nor2_1          $ set when the divider edge is late
XLR decision early decision_n vdd vss sg13g2_nor2_1         $ reset when the divider edge is early

* RETIMING
* The flop clock follows the reference by about 0.5 ns, so a sense amplifier
* decision on a sub-picosecond input has resolved before it is taken.
XD1 delay1 clock vdd vss sg13g2_inv_1                       $ light load on the clock net
XD2 delay2 delay1 vdd vss sg13g2_inv_1                      $ restores polarity
XD3 retime delay2 vdd vss sg13g2_dlygate4sd3_1              $ bulk of the retiming delay
XTIE reset_n vdd vss sg13g2_tiehi                           $ flop never reset
XFF held held_n retime decision reset_n vdd vss sg13g2_dfrbp_1 $ one decision per reference cycle
XOUT up held vdd vss sg13g2_buf_2                           $ drives the logic input and its wire

* GEAR DRIVERS
XSL1 sel_low_n sel_low vdd vss sg13g2_inv_1                 $ gear select input
XSL2 sel_low_i sel_low_n vdd vss sg13g2_inv_1               $ gear select input
XSA1 sel_acq_n sel_acq vdd vss sg13g2_inv_1                 $ gear select input
XSA2 sel_acq_i sel_acq_n vdd vss sg13g2_inv_1               $ gear select input
XGLA pla sel_low_i held_n vdd vss sg13g2_nand2_1            $ up when selected, else high
XGLB plb sel_low_n held_n vdd vss sg13g2_nor2_1             $ up when selected, else low
XGAA paa sel_acq_i held_n vdd vss sg13g2_nand2_1            $ up when selected, else high
XGAB pab sel_acq_n held_n vdd vss sg13g2_nor2_1             $ up when selected, else low

.ends bbpd
