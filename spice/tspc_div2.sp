.subckt tspc_div2 clk rst out vdd vss

* RESET INPUT
* rst comes from the logic at vdd, so rst_b must never dip below ground while
* rst is high. x couples into it while the clock runs in reset, and the
* capacitor holds it.
Xrst_b rst_b rst vdd vss sg13g2_inv_1
XCR rst_b vss cap_cmim w=2.6u l=2.6u $ about 10 fF
Xrst_r rst_r rst_b vdd vss sg13g2_inv_1 $ reset at this stage's own level, for the dummy on x

* STAGE 1, TRANSPARENT WHILE CLK IS LOW
XM1 s1 qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ stacked pull-up, charges x and XCX within half a cycle on the rail at slow
XM2 x clk s1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ stacked pull-up, as XM1
XM3 n1 qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ below the reset cut-off, so its channel charge lands on n1
XM4 x rst_b n1 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ stacked with the data device

* HOLD OF X
* x floats low while the clock is high once qb has fallen, and XM3 turning
* off pushed it 0.29 V below ground at ff, -40 C. XM3 now sits below the reset
* cut-off, a dummy takes its charge back as out rises, and a capacitor adds
* to the node.
XMD x out x vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ half of XM3, the usual dummy for charge injection
XCX x vss cap_cmim w=1.2u l=1.2u $ about 2 fF, near the node's own capacitance
XMDR x rst_r x vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ dummy for XM4, whose charge reaches x when reset starts
XCS2 s2 vss cap_cmim w=1.2u l=1.2u $ about 2 fF, s2 floats while the clock is low and dipped to -0.25 V
XCS1 s1 vss cap_cmim w=1.2u l=1.2u $ about 2 fF, s1 floats while qb and the clock are high and rose 0.21 V over the rail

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
