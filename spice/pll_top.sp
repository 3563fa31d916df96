* texpintankpll analog top: wires the blocks, holds no devices but estimated wire loads
.subckt pll_top ref iref en div_rst lo_p lo_n up sel_low sel_acq
+ f0 f1 f2 f3 f4 f5 f6 f7
+ th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 b0 b1
+ tail0 tail1 tail2 tail3 tail_en amp_en amp_low amp_high div32 div64 vdd vss

* BIAS
xbias iref en amp_en ib_vco ib_div ib_c2c ib_buf ib_amp vpin vdd vss bias

* TANK
xcoil tankp tankn vdd coil_pi
xcore tankp tankn ib_vco tail0 tail1 tail2 tail3 tail_en vdd vss vco_core
xamp tankp tankn ib_amp amp_en amp_low amp_high vdd vss amp_det
xcoarse tankp tankn th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 b0 b1 vpin en vdd vss coarse_bank
xfine tankp tankn f0 f1 f2 f3 f4 f5 f6 f7 en vdd vss fine_bank
xprop tankp tankn pla plb paa pab en vdd vss prop_bank

* LO BUFFER
xbuf tankp tankn ib_buf lo_p lo_n vdd vss cml_buf

* CLOCK RAIL
* The first three TSPC stages run below vdd, so that their edges' overshoot
* stays within the thin-oxide limit at the fast corner. The converter's output
* has a rail of its own. The div32 and div64 stages stay on vdd, as in the
* loop bench's threshold deck, since the detector's flip point follows the
* shape of the div32 edge.
xrail en div_rst rail vdd vss clock_rail

* DIVIDERS
xdiv tankp tankn ib_div d2p d2n vdd vss cml_div2
xconv d2p d2n ib_c2c d2 vdd vss cml_to_cmos
xt1 d2 div_rst d4 rail vss tspc_div2
xt2 d4 div_rst d8 rail vss tspc_div2
xt3 d8 div_rst d16 rail vss tspc_div2
xt4 d16 div_rst div32 vdd vss tspc_div2
* The div64 stage's clock input draws more charge from div32 when div64 falls
* than when it rises, which made consecutive div32 periods alternate by 4.6 ps
* at tt. The stage is clocked through a kit buffer, and a capacitor on div32
* puts back the load the buffer took off, so the detector's flip point stays.
xclk64 clk64 div32 vdd vss sg13g2_buf_1 $ smallest kit buffer, its input load does not depend on div64
xt5 clk64 div_rst div64 vdd vss tspc_div2
xcd32 div32 vss cap_cmim w=1.7u l=1.7u $ about 4.3 fF, keeps the mean div32 delay within 0.1 ps

* DETECTOR
xpd ref div32 sel_low sel_acq up pla plb paa pab vdd vss bbpd

* SUPPLY
xdecap vdd vss decap

* WIRE LOADS
* Tank routing spans the core, three banks, the divider and the buffer, about 150 um a side.
xwtp tankp vss cparasitic c=15f
xwtn tankn vss cparasitic c=15f
xwd2p d2p vss cparasitic c=3f
xwd2n d2n vss cparasitic c=3f
xwd2 d2 vss cparasitic c=3f
xwd4 d4 vss cparasitic c=2f
xwd8 d8 vss cparasitic c=2f
xwd16 d16 vss cparasitic c=2f
xwd32 div32 vss cparasitic c=5f
xwclk64 clk64 vss cparasitic c=1f
xwd64 div64 vss cparasitic c=5f
xwpla pla vss cparasitic c=4f
xwplb plb vss cparasitic c=4f
xwpaa paa vss cparasitic c=4f
xwpab pab vss cparasitic c=4f
xwup up vss cparasitic c=3f
xwpin vpin vss cparasitic c=5f
xwal amp_low vss cparasitic c=5f
xwah amp_high vss cparasitic c=5f
.ends pll_top
