.subckt decap vdd vss
* 8 x 3.75 pF of MIM, 30 pF in all
XC1 vdd vss cap_cmim w=50u l=50u $ 3.75 pF
XC2 vdd vss cap_cmim w=50u l=50u $ 3.75 pF
XC3 vdd vss cap_cmim w=50u l=50u $ 3.75 pF
XC4 vdd vss cap_cmim w=50u l=50u $ 3.75 pF
XC5 vdd vss cap_cmim w=50u l=50u $ 3.75 pF
XC6 vdd vss cap_cmim w=50u l=50u $ 3.75 pF
XC7 vdd vss cap_cmim w=50u l=50u $ 3.75 pF
XC8 vdd vss cap_cmim w=50u l=50u $ 3.75 pF
.ends decap
