* Two-level netlist for the stress bench's flattening test
.subckt top_cell a b en vdd vss
xinv mid a vdd vss kit_inv
xcap mid vss cap_cmim w=1u l=1u
xleaf b mid en vss leaf units=2
XMTOP b en vss vss sg13_lv_nmos w=1u
+ l=0.13u ng=1 $ continued line
.ends top_cell

.subckt kit_inv Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends

.subckt leaf out in gate vss units=1
* a comment line
xvar out gate in vss sg13_lv_nmos w={1u * units} l=0.5u rfmode=1
xthick out gate in vss sg13_hv_nmos w=1u l=0.45u
xres in node vss rppd w=0.5u l=10u
.ends leaf
