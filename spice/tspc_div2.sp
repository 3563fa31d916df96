.subckt tspc_div2 clk rst out vdd vss

* RESET INPUT
Xrst_b rst_b rst vdd vss sg13g2_inv_1

* STAGE 1, TRANSPARENT WHILE CLK IS LOW
XM1 s1 qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ stacked pull-up
XM2 x clk s1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ stacked pull-up
XM3 x qb n1 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ stacked with the reset cut-off
XM4 n1 rst_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ stacked with the data device

* STAGE 2, PRECHARGED WHILE CLK IS LOW
XM5 y clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ precharge within half a 2.4 GHz cycle
XM6 y x s2 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ stacked evaluate
XM7 s2 clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ stacked evaluate

* STAGE 3, EVALUATED WHILE CLK IS HIGH
XM8 qb y vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ balances the stacked pull-down
XM9 qb clk s3 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ stacked pull-down
XM10 s3 y vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ stacked pull-down

* PRESET
* Reset cuts the data pull-down and holds x high, so y evaluates low and qb
* stays high whether the clock runs or stops in either phase.
XM11 x rst_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ holds only, the pull-down is cut
XM12 qb rst_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ holds only, y keeps the pull-down off

* OUTPUT
XM13 out qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ next clock input plus 5 fF of wire
XM14 out qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ next clock input plus 5 fF of wire
.ends tspc_div2
