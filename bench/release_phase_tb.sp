Divider chain released at eight phases of the 2.4 GHz clock

.include corner.inc
.include spice/cml_div2.sp
.include spice/cml_to_cmos.sp
.include spice/tspc_div2.sp
.include spice/clock_rail.sp

.option method=trap
.param fin=4.8e9 amp=0.5 trst=20.03n twake=0.2n asleep=0

* SUPPLIES
Vdiv vdd_div 0 {vdd}
Vrail vdd_rail 0 {vdd}
Xrail en rst rail vdd_rail 0 clock_rail
Vc2c vdd_c2c 0 {vdd}
Vt1 rail vdd_t1 0
Vt2 rail vdd_t2 0
Vt3 rail vdd_t3 0
Vt4 vdd_t4 0 {vdd}
Vt5 vdd_t5 0 {vdd}
Vbias vdd_bias 0 {vdd}

* TANK STAND-IN, 50 OHM SOURCE
Vsp src_p 0 sin({vdd} {amp} {fin})
Vsn src_n 0 sin({vdd} {-amp} {fin})
Rsp src_p tank_p 50
Rsn src_n tank_n 50

* ENABLE AND WAKE
Ven en_src 0 pwl(0 {vdd*(1-asleep)} {twake} {vdd*(1-asleep)} {twake+50p} {vdd})
Xen1 en_b en_src vdd_bias 0 sg13g2_inv_1
Xen2 en en_b vdd_bias 0 sg13g2_inv_1

* BIAS CURRENTS
Idiv vdd_bias bias_div pwl(0 {25u*(1-asleep)} {twake} {25u*(1-asleep)} {twake+0.5n} 25u)
Rdiv bias_div ib_div 2k
Ic2c vdd_bias bias_c2c pwl(0 {25u*(1-asleep)} {twake} {25u*(1-asleep)} {twake+0.5n} 25u)
Rc2c bias_c2c ib_c2c 2k

* RESET, RELEASED AT TRST WITH A 50 PS EDGE
Vrst rst_src 0 pwl(0 {vdd} {trst-25p} {vdd} {trst+25p} 0)
Rrst rst_src rst 200

* DIVIDER CHAIN
Xdiv tank_p tank_n ib_div d2p d2n vdd_div 0 cml_div2
Xc2c d2p d2n ib_c2c clk2g4 vdd_c2c 0 cml_to_cmos
Xt1 clk2g4 rst q1 vdd_t1 0 tspc_div2
Xt2 q1 rst q2 vdd_t2 0 tspc_div2
Xt3 q2 rst q3 vdd_t3 0 tspc_div2
Xt4 q3 rst div32 vdd_t4 0 tspc_div2
Xclk64 clk64 div32 vdd_t5 0 sg13g2_buf_1
Xt5 clk64 rst div64 vdd_t5 0 tspc_div2
Xcd32 div32 0 cap_cmim w=1.7u l=1.7u
XCW1 q1 0 cparasitic c=5f
XCW2 q2 0 cparasitic c=5f
XCW3 q3 0 cparasitic c=5f
XCW4 div32 0 cparasitic c=5f
XCW5 div64 0 cparasitic c=5f
XCW6 clk64 0 cparasitic c=1f

* DETECTOR AND COUNTER INPUT STAND-INS
Xload32 div32_load div32 vdd_bias 0 sg13g2_inv_1
Xload64 div64_q div64_qn div64 div64_qn vdd_bias vdd_bias 0 sg13g2_dfrbp_1

.ic v(xdiv.mp)=1.0 v(xdiv.mn)=0.9

.control
set num_threads=1

* release phases one eighth of a 2.4 GHz period apart, first div32 edge against the third
let tper = 1/4.8e9
let tmax = tper/50
let t32 = 32*tper
let k = 0
while k < 8
  let trst_v = 20.03e-9 + k*2*tper/8
  let stop_v = trst_v + 21.5e-9
  alterparam trst = $&trst_v
  reset
  tran $&tmax $&stop_v 0 $&tmax
  let t_a0 = trst_v - 6n
  meas tran rail_b avg v(rail) from=$&t_a0 to=$&trst_v > /dev/null
  let vh = rail_b/2
  meas tran e1 when v(div32)=$&vh rise=1 td=$&trst_v > /dev/null
  meas tran e3 when v(div32)=$&vh rise=3 td=$&trst_v > /dev/null
  let lat = (e1 - trst_v)*1e12
  let err = (e1 - e3 + 2*t32)*1e12
  echo "first_edge_after_release_ps_$&k = $&lat"
  echo "first_edge_against_third_ps_$&k = $&err"
  let k = k + 1
end
.endc

.end
