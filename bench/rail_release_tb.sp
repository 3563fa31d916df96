Clock rail through the dividers' release and through a wake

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
let tper = 1/4.8e9
let tmax = tper/50
let window = 16*tper
let t32 = 32*tper

* The first run releases the dividers with en high from the start. The second
* wakes the block at 10 ns and releases 0.1 us later, as the logic does.
set trsts = ( 20.03e-9 110.03e-9 )
set twakes = ( 0.2e-9 10e-9 )
set asleeps = ( 0 1 )
set stops = ( 80e-9 170e-9 )
set tags = ( release wake )
let k = 1
while k <= 2
  set tag = $tags[$&k]
  set trst = $trsts[$&k]
  set twake = $twakes[$&k]
  set stop = $stops[$&k]
  set asleep = $asleeps[$&k]
  alterparam trst = $trst
  alterparam twake = $twake
  alterparam asleep = $asleep
  reset
  tran $&tmax $stop 0 $&tmax
  let trst_v = $trst
  let twake_v = $twake
  let stop_v = $stop

  * levels, averaged over whole div16 periods
  let t_b0 = trst_v - 2*window
  meas tran rail_before avg v(rail) from=$&t_b0 to=$&trst_v > /dev/null
  let t_a0 = stop_v - 4*window
  meas tran rail_after avg v(rail) from=$&t_a0 to=$&stop_v > /dev/null
  let step_mv = (rail_after - rail_before)*1e3
  echo "rail_before_v_$tag = $&rail_before"
  echo "rail_after_v_$tag = $&rail_after"
  echo "rail_step_mv_$tag = $&step_mv"
  meas tran rail_min min v(rail) from=$&trst_v to=$&stop_v > /dev/null
  meas tran rail_max max v(rail) from=$&t_a0 to=$&stop_v > /dev/null
  meas tran rail_lo min v(rail) from=$&t_a0 to=$&stop_v > /dev/null
  let ripple_mv = (rail_max - rail_lo)*1e3
  echo "rail_min_v_$tag = $&rail_min"
  echo "rail_ripple_mv_$tag = $&ripple_mv"

  * currents before and after the release
  meas tran i_all_b avg i(vrail) from=$&t_b0 to=$&trst_v > /dev/null
  meas tran i_all_a avg i(vrail) from=$&t_a0 to=$&stop_v > /dev/null
  meas tran i1b avg i(vt1) from=$&t_b0 to=$&trst_v > /dev/null
  meas tran i2b avg i(vt2) from=$&t_b0 to=$&trst_v > /dev/null
  meas tran i3b avg i(vt3) from=$&t_b0 to=$&trst_v > /dev/null
  meas tran i1a avg i(vt1) from=$&t_a0 to=$&stop_v > /dev/null
  meas tran i2a avg i(vt2) from=$&t_a0 to=$&stop_v > /dev/null
  meas tran i3a avg i(vt3) from=$&t_a0 to=$&stop_v > /dev/null
  let stages_b_ua = (i1b + i2b + i3b)*1e6
  let stages_a_ua = (i1a + i2a + i3a)*1e6
  let rest_b_ua = -i_all_b*1e6 - stages_b_ua
  let rest_a_ua = -i_all_a*1e6 - stages_a_ua
  let dummy_ua = rest_b_ua - rest_a_ua
  echo "stages_held_ua_$tag = $&stages_b_ua"
  echo "stages_running_ua_$tag = $&stages_a_ua"
  echo "rail_own_held_ua_$tag = $&rest_b_ua"
  echo "rail_own_running_ua_$tag = $&rest_a_ua"
  echo "dummy_ua_$tag = $&dummy_ua"

  * the rail over a sliding div16 period, against its settled level
  let last_02 = trst_v
  let last_1 = trst_v
  let tc = trst_v
  let tc_end = stop_v - 4*window
  while tc < tc_end
    let w0 = tc - window/2
    let w1 = tc + window/2
    meas tran rail_w avg v(rail) from=$&w0 to=$&w1 > /dev/null
    let dev = abs(rail_w - rail_after)
    if dev > 0.2m
      let last_02 = tc
    end
    if dev > 1m
      let last_1 = tc
    end
    let tc = tc + 0.1n
  end
  let settle_02 = (last_02 - trst_v)*1e9
  let settle_1 = (last_1 - trst_v)*1e9
  echo "rail_within_0p2mv_ns_$tag = $&settle_02"
  echo "rail_within_1mv_ns_$tag = $&settle_1"

  * div32 edges after the release, against the settled ones of the same div64 state
  let vh = rail_after/2
  meas tran e1 when v(div32)=$&vh rise=1 td=$&trst_v > /dev/null
  meas tran e2 when v(div32)=$&vh rise=2 td=$&trst_v > /dev/null
  meas tran e3 when v(div32)=$&vh rise=3 td=$&trst_v > /dev/null
  meas tran e4 when v(div32)=$&vh rise=4 td=$&trst_v > /dev/null
  meas tran e5 when v(div32)=$&vh rise=5 td=$&trst_v > /dev/null
  * periods counted from the first edge, so edges 1, 3 and 5 share a div64 state
  let n_late = floor((stop_v - e1)/t32) - 1
  let n_odd = n_late - 1 + (n_late % 2)
  let n_even = n_late - (n_late % 2)
  let t_odd = n_odd + 1
  let t_even = n_even + 1
  meas tran eo when v(div32)=$&vh rise=$&t_odd td=$&trst_v > /dev/null
  meas tran ee when v(div32)=$&vh rise=$&t_even td=$&trst_v > /dev/null
  let d_odd = eo - n_odd*t32
  let d_even = ee - n_even*t32
  let d1 = (e1 - d_even)*1e12
  let d2 = (e2 - t32 - d_odd)*1e12
  let d3 = (e3 - 2*t32 - d_even)*1e12
  let d4 = (e4 - 3*t32 - d_odd)*1e12
  let d5 = (e5 - 4*t32 - d_even)*1e12
  echo "div32_edge_error_ps_$tag = $&d1 $&d2 $&d3 $&d4 $&d5"
  let p1 = (e2 - e1 - t32)*1e12
  let p2 = (e3 - e2 - t32)*1e12
  let p3 = (e4 - e3 - t32)*1e12
  let p4 = (e5 - e4 - t32)*1e12
  echo "div32_period_error_ps_$tag = $&p1 $&p2 $&p3 $&p4"
  let alt = (d_odd - d_even)*1e12
  echo "div32_settled_alternation_ps_$tag = $&alt"

  * the wake, to the level held before the release
  if $asleep = 1
    let t_w1 = trst_v - 3*window
    meas tran rail_held avg v(rail) from=$&t_w1 to=$&trst_v > /dev/null
    let last_w02 = twake_v
    let last_w1 = twake_v
    let last_w5 = twake_v
    let tc = twake_v
    let tc_end = trst_v - window
    while tc < tc_end
      let w0 = tc - window/2
      let w1 = tc + window/2
      meas tran rail_w avg v(rail) from=$&w0 to=$&w1 > /dev/null
      let dev = abs(rail_w - rail_held)
      if dev > 0.2m
        let last_w02 = tc
      end
      if dev > 1m
        let last_w1 = tc
      end
      if dev > 5m
        let last_w5 = tc
      end
      let tc = tc + 0.2n
    end
    let wake_02 = (last_w02 - twake_v)*1e9
    let wake_1 = (last_w1 - twake_v)*1e9
    let wake_5 = (last_w5 - twake_v)*1e9
    meas tran rail_sleep avg v(rail) from=2n to=$&twake_v > /dev/null
    echo "rail_standby_v = $&rail_sleep"
    echo "rail_held_v = $&rail_held"
    echo "rail_wake_within_5mv_ns = $&wake_5"
    echo "rail_wake_within_1mv_ns = $&wake_1"
    echo "rail_wake_within_0p2mv_ns = $&wake_02"
    meas tran i_sb avg i(vrail) from=2n to=$&twake_v > /dev/null
    let i_sb_ua = -i_sb*1e6
    echo "rail_standby_ua = $&i_sb_ua"
  end

  let k = k + 1
end
.endc

.end
