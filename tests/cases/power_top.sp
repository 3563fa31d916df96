* two-block top for the power bench's rewiring
.subckt pll_top ref iref en div32 vdd vss
+ extra
xbias iref en ib_vco ib_div ib_c2c ib_buf ib_amp vpin vdd vss bias
xcore tankp tankn ib_vco tail0 tail1 tail2 tail3 en vdd vss vco_core
xdiv tankp tankn ib_div d2p d2n vdd vss cml_div2
xwtp tankp vss cparasitic c=15f
.ends pll_top
