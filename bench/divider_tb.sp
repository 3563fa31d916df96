Divider chain and LO buffer from a 4.8 GHz differential source

.include corner.inc
.include spice/cml_div2.sp
.include spice/cml_to_cmos.sp
.include spice/tspc_div2.sp
.include spice/cml_buf.sp
.include spice/decap.sp
.include spice/clock_rail.sp

.option method=trap
.param fin=4.8e9 amp=0.5 trst=3.03n twake=0.2n asleep=0

* SUPPLIES, ONE A BLOCK
* The first three TSPC stages draw from the clock rail through sensing sources.
Vdiv vdd_div 0 {vdd}
Vrail vdd_rail 0 {vdd}
Xrail en rst rail vdd_rail 0 clock_rail
Vc2c vdd_c2c 0 {vdd}
Vt1 rail vdd_t1 0
Vt2 rail vdd_t2 0
Vt3 rail vdd_t3 0
Vt4 vdd_t4 0 {vdd}
Vt5 vdd_t5 0 {vdd}
Vbuf vdd_buf 0 {vdd}
Vbias vdd_bias 0 {vdd}
Vdec vdd_dec 0 pwl(0 0 1n {vdd})

* TANK STAND-IN, 50 OHM SOURCE
Vsp src_p 0 sin({vdd} {amp} {fin})
Vsn src_n 0 sin({vdd} {-amp} {fin})
Rsp src_p tank_p 50
Rsn src_n tank_n 50

* ENABLE AND WAKE
* en comes through two kit inverters, as from the logic, and the bias legs of
* the dividers switch on with it. Only the wake case starts asleep.
Ven en_src 0 pwl(0 {vdd*(1-asleep)} {twake} {vdd*(1-asleep)} {twake+50p} {vdd})
Xen1 en_b en_src vdd_bias 0 sg13g2_inv_1
Xen2 en en_b vdd_bias 0 sg13g2_inv_1

* BIAS CURRENTS
Idiv vdd_bias bias_div pwl(0 {25u*(1-asleep)} {twake} {25u*(1-asleep)} {twake+0.5n} 25u)
Rdiv bias_div ib_div 2k
Ic2c vdd_bias bias_c2c pwl(0 {25u*(1-asleep)} {twake} {25u*(1-asleep)} {twake+0.5n} 25u)
Rc2c bias_c2c ib_c2c 2k
Ibuf vdd_bias bias_buf 25u
Rbuf bias_buf ib_buf 2k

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

* LO BUFFER INTO THE MIXER LOAD
Xbuf tank_p tank_n ib_buf lo_p lo_n vdd_buf 0 cml_buf
Clo_p lo_p 0 100f
Clo_n lo_n 0 100f

* DECOUPLING
Xdec vdd_dec 0 decap

* Start the divider latches off balance so the first cycles do not sit at the metastable point.
.ic v(xdiv.mp)=1.0 v(xdiv.mn)=0.9

.control
set num_threads=1
let vdd_v = @vdiv[dc]
let tper = 1/4.8e9
let tmax = tper/50

set fins = ( 4.8e9 4.8e9 4.4e9 5.2e9 4.4e9 5.2e9 4.4e9 5.2e9 4.8e9 4.8e9 )
set amps = ( 0.5 0.5 0.5 0.5 0.35 0.35 0.62 0.62 0.48 0.48 )
set trsts = ( 3.03e-9 3.13e-9 3.03e-9 3.03e-9 3.03e-9 3.03e-9 3.03e-9 3.03e-9 3.03e-9 25.03e-9 )
set twakes = ( 0.2e-9 0.2e-9 0.2e-9 0.2e-9 0.2e-9 0.2e-9 0.2e-9 0.2e-9 0.2e-9 10e-9 )
set asleeps = ( 0 0 0 0 0 0 0 0 0 1 )
set stops = ( 58e-9 58e-9 58e-9 58e-9 58e-9 58e-9 58e-9 58e-9 58e-9 86e-9 )
set tags = ( nom late f4400 f5200 f4400_a350 f5200_a350 f4400_a620 f5200_a620 a480 wake )
let runs = 10
let alternation_max = 0
let k = 1
while k <= runs
  set fin = $fins[$&k]
  set amp = $amps[$&k]
  set tag = $tags[$&k]
  set trst = $trsts[$&k]
  set twake = $twakes[$&k]
  set stop = $stops[$&k]
  alterparam fin = $fin
  alterparam amp = $amp
  alterparam trst = $trst
  alterparam twake = $twake
  set asleep = $asleeps[$&k]
  alterparam asleep = $asleep
  reset
  tran $&tmax $stop 0 $&tmax
  let fin_v = $fin
  let trst_v = $trst
  let twake_v = $twake
  let stop_v = $stop

  * rail level while the chain runs, and the switching threshold from it
  meas tran rail_v avg v(rail) from=$&trst_v to=$&stop_v > /dev/null
  echo "rail_v_$tag = $&rail_v"
  let vh = rail_v/2

  * frequency over an even count of periods, away from the restart
  meas tran t32a when v(div32)=$&vh rise=2 > /dev/null
  meas tran t32b when v(div32)=$&vh rise=6 > /dev/null
  meas tran t64a when v(div64)=$&vh rise=2 > /dev/null
  meas tran t64b when v(div64)=$&vh rise=3 > /dev/null
  let f32 = 4/(t32b - t32a)
  let f64 = 1/(t64b - t64a)
  let f32_mhz = f32/1e6
  let f64_mhz = f64/1e6
  echo "div32_mhz_$tag = $&f32_mhz"
  echo "div64_mhz_$tag = $&f64_mhz"
  let ratio32 = fin_v/f32
  let ratio64 = fin_v/f64
  echo "div32_ratio_$tag = $&ratio32"
  echo "div64_ratio_$tag = $&ratio64"

  * period alternation, each div32 period against the mean of its neighbours
  * The periods from rise 3 on are taken, since the first ones still follow the clock rail's settling.
  meas tran t32c when v(div32)=$&vh rise=3 > /dev/null
  meas tran t32d when v(div32)=$&vh rise=4 > /dev/null
  meas tran t32e when v(div32)=$&vh rise=5 > /dev/null
  let r32 = vector(6)
  let r32[0] = t32c
  let r32[1] = t32d
  let r32[2] = t32e
  let r32[3] = t32b
  meas tran t32f when v(div32)=$&vh rise=7 > /dev/null
  meas tran t32g when v(div32)=$&vh rise=8 > /dev/null
  let r32[4] = t32f
  let r32[5] = t32g
  let p32 = r32[1,5] - r32[0,4]
  if vecmin(p32) <= 0
    echo "Error: div32 rises out of order in run $tag"
  end
  let alternation_ps = mean(abs(p32[1,3] - 0.5*(p32[0,2] + p32[2,4])))*1e12
  echo "div32_alternation_ps_$tag = $&alternation_ps"
  if alternation_ps > alternation_max
    let alternation_max = alternation_ps
  end

  * first div32 edge after reset, in input cycles
  meas tran t32first when v(div32)=$&vh rise=1 td=$&trst_v > /dev/null
  let first_cycles = (t32first - trst_v)*fin_v
  echo "first_edge_cycles_$tag = $&first_cycles"

  * converter duty cycle at 2.4 GHz
  meas tran tc_r when v(clk2g4)=$&vh rise=20 > /dev/null
  meas tran tc_f when v(clk2g4)=$&vh fall=1 td=$&tc_r > /dev/null
  meas tran tc_r2 when v(clk2g4)=$&vh rise=21 > /dev/null
  let duty = (tc_f - tc_r)/(tc_r2 - tc_r)
  echo "c2c_duty_$tag = $&duty"

  * swings over one div64 period
  let d2_diff = v(d2p) - v(d2n)
  let lo_diff = v(lo_p) - v(lo_n)
  meas tran d2_max max d2_diff from=$&t64a to=$&t64b > /dev/null
  meas tran d2_min min d2_diff from=$&t64a to=$&t64b > /dev/null
  meas tran lo_max max lo_diff from=$&t64a to=$&t64b > /dev/null
  meas tran lo_min min lo_diff from=$&t64a to=$&t64b > /dev/null
  let d2_pp = d2_max - d2_min
  let lo_pp = lo_max - lo_min
  echo "div2_swing_diff_pp_$tag = $&d2_pp"
  echo "lo_swing_diff_pp_$tag = $&lo_pp"

  * largest gate voltage behind the coupling caps
  meas tran v_ckmax max v(xdiv.ckp) from=$&t64a to=$&t64b > /dev/null
  meas tran v_gmax max v(xbuf.gp) from=$&t64a to=$&t64b > /dev/null
  echo "div2_clock_gate_max_v_$tag = $&v_ckmax"
  echo "buf_gate_max_v_$tag = $&v_gmax"

  * overshoot of the full-swing clocks
  meas tran v_c2cmax max v(clk2g4) from=$&t64a to=$&t64b > /dev/null
  meas tran v_d32max max v(div32) from=$&t64a to=$&t64b > /dev/null
  echo "c2c_out_max_v_$tag = $&v_c2cmax"
  echo "div32_max_v_$tag = $&v_d32max"

  * div32 rise time, 10 to 90 percent
  let v10 = 0.1*rail_v
  let v90 = 0.9*rail_v
  meas tran tr32 trig v(div32) val=$&v10 rise=3 targ v(div32) val=$&v90 rise=3 > /dev/null
  let tr32_ps = tr32*1e12
  echo "div32_rise_ps_$tag = $&tr32_ps"

  * supply current of each block over one div64 period
  meas tran i_div avg i(vdiv) from=$&t64a to=$&t64b > /dev/null
  meas tran i_c2c avg i(vc2c) from=$&t64a to=$&t64b > /dev/null
  meas tran i_t1 avg i(vt1) from=$&t64a to=$&t64b > /dev/null
  meas tran i_t2 avg i(vt2) from=$&t64a to=$&t64b > /dev/null
  meas tran i_t3 avg i(vt3) from=$&t64a to=$&t64b > /dev/null
  meas tran i_t4 avg i(vt4) from=$&t64a to=$&t64b > /dev/null
  meas tran i_t5 avg i(vt5) from=$&t64a to=$&t64b > /dev/null
  meas tran i_buf avg i(vbuf) from=$&t64a to=$&t64b > /dev/null
  let i_div_ma = -i_div*1e3
  let i_c2c_ma = -i_c2c*1e3
  let i_t1_ma = i_t1*1e3
  let i_t2_ma = i_t2*1e3
  let i_t3_ma = i_t3*1e3
  let i_t4_ma = -i_t4*1e3
  let i_t5_ma = -i_t5*1e3
  meas tran i_rail avg i(vrail) from=$&t64a to=$&t64b > /dev/null
  let i_bleed_ma = -i_rail*1e3 - i_t1_ma - i_t2_ma - i_t3_ma
  echo "rail_bleed_ma_$tag = $&i_bleed_ma"
  let i_buf_ma = -i_buf*1e3
  echo "cml_div2_ma_$tag = $&i_div_ma"
  echo "cml_to_cmos_ma_$tag = $&i_c2c_ma"
  echo "tspc1_ma_$tag = $&i_t1_ma"
  echo "tspc2_ma_$tag = $&i_t2_ma"
  echo "tspc3_ma_$tag = $&i_t3_ma"
  echo "tspc4_ma_$tag = $&i_t4_ma"
  echo "tspc5_ma_$tag = $&i_t5_ma"
  echo "cml_buf_ma_$tag = $&i_buf_ma"

  * decoupling from the charge of the supply ramp
  meas tran q_dec integ i(vdec) from=0 to=1.5n > /dev/null
  let c_dec_pf = -q_dec/vdd_v*1e12
  echo "decap_pf_$tag = $&c_dec_pf"

  * standby draw and the converter's settling after en rises
  if $asleep = 1
    let t_sb = twake_v - 1n
    meas tran i_div_sb avg i(vdiv) from=2n to=$&t_sb > /dev/null
    meas tran i_c2c_sb avg i(vc2c) from=2n to=$&t_sb > /dev/null
    meas tran i_rail_sb avg i(vrail) from=2n to=$&t_sb > /dev/null
    let i_div_sb_ua = -i_div_sb*1e6
    let i_c2c_sb_ua = -i_c2c_sb*1e6
    let i_rail_sb_ua = -i_rail_sb*1e6
    echo "standby_cml_div2_ua = $&i_div_sb_ua"
    echo "standby_cml_to_cmos_ua = $&i_c2c_sb_ua"
    echo "standby_rail_ua = $&i_rail_sb_ua"
    * the last converter period more than 2% off 2/fin, counted from en
    let tnom = 2/fin_v
    let tlast = twake_v
    let tedge = twake_v
    meas tran tprev when v(clk2g4)=$&vh rise=1 td=$&tedge > /dev/null
    let tend = trst_v - 1n
    while tprev < tend
      let tnext_from = tprev + 0.25*tnom
      let tnext = 0
      meas tran tnext when v(clk2g4)=$&vh rise=1 td=$&tnext_from > /dev/null
      if tnext <= tprev
        echo "converter stopped after wake"
        let tlast = stop_v
        break
      end
      if abs(tnext - tprev - tnom) > 0.02*tnom
        let tlast = tnext
      end
      let tprev = tnext
    end
    let settle_ns = (tlast - twake_v)*1e9
    echo "wake_settle_ns = $&settle_ns"
    * last time before the release that the rail is more than 5 mV from its level, from either side
    let rail_out = (abs(v(rail) - rail_v) gt 5m) * (time lt trst_v)
    let rail_wake = vecmax(rail_out*time)
    let rail_ns = (rail_wake - twake_v)*1e9
    echo "rail_wake_ns = $&rail_ns"
  end

  let k = k + 1
end
echo "div32_alternation_ps = $&alternation_max"
.endc

.end
