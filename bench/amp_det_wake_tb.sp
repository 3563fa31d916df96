amp_det wake and rising-ramp testbench

.include corner.inc
.include spice/amp_det.sp
.include spice/bias.sp

.option method=trap klu
.param fin=4.8e9 ten=20n

* SUPPLIES
Vsup vdd 0 {vdd}
Vgnd vss 0 0
Vlog vdd_log 0 {vdd}

* TANK STAND-IN
* A sits inside the window through the wake, then rises through both thresholds
* at 0.1 V in 400 ns, as on the main testbench's ramps.
Vamp actl 0 pwl(0 0.52 320n 0.52 320.5n 0.40 400n 0.40 1360n 0.64)
Bsrcp srcp 0 V = {vdd} + v(actl)*sin(2*pi*fin*time)
Bsrcn srcn 0 V = {vdd} - v(actl)*sin(2*pi*fin*time)
Rtp srcp outp 100 $ tank impedance at resonance
Rtn srcn outn 100

* BIAS AND ENABLE
* The run starts from the standby operating point, and en and amp_en rise
* together as in WAKE.
Ven ensrc 0 pwl(0 0 {ten} 0 {ten+0.2n} {vdd})
Ren ensrc en 1k
XCWE en vss cparasitic c=5f
Iref vdd_log iref 20u
Xbias iref en en ib_vco ib_div ib_c2c ib_buf ib vpin vdd_log vss bias
XMvco ib_vco ib_vco vss vss sg13_lv_nmos w=8u l=0.5u ng=2 $ oscillator replica
XMdiv ib_div ib_div vss vss sg13_lv_nmos w=2u l=0.5u ng=1 $ input diode of cml_div2
XMc2c ib_c2c ib_c2c vss vss sg13_lv_nmos w=1u l=0.5u ng=1 $ input diode of cml_to_cmos
XMbuf ib_buf ib_buf vss vss sg13_lv_nmos w=2u l=0.5u ng=1 $ input diode of cml_buf
XCWP vpin vss cparasitic c=5f

* DEVICE UNDER TEST
Xdut outp outn ib en amp_low amp_high vdd vss amp_det
XCWL amp_low vss cparasitic c=5f
XCWH amp_high vss cparasitic c=5f

.control
set num_threads=1
save actl i(vsup) amp_high amp_low en ib xdut.ens xdut.enb xdut.ensl xdut.nb xdut.pb xdut.rail xdut.vg xdut.xref.va xdut.xref.vb xdut.xref.x xdut.gbias xdut.glow xdut.ghigh xdut.peak xdut.replow xdut.rephigh

let vdd_v = @vsup[dc]
let ten = 20n
let corner_temp = $temp
if corner_temp > 100
  let shifted = corner_temp - 40
else
  let shifted = corner_temp + 40
end
set temps = ( $&corner_temp $&shifted )
set tags = ( nom shift )

* NODES THE ENABLE MOVES
set nodes = ( xdut.ens xdut.enb xdut.ensl xdut.nb xdut.pb xdut.rail xdut.vg xdut.xref.va xdut.xref.vb xdut.xref.x xdut.gbias xdut.glow xdut.ghigh xdut.peak xdut.replow xdut.rephigh )
set labels = ( ens enb ensl nb pb rail vg va vb x gbias glow ghigh peak replow rephigh )

let pass = 1
while pass <= 2
  set t = $temps[$&pass]
  set tag = $tags[$&pass]
  option temp=$t
  tran 10p 1360n 0 10p
  let vh = 0.45*vdd_v
  echo "temperature_c_$tag = $t"

  * STANDBY CURRENT
  let off_ua = -i(vsup)[0]*1e6
  echo "standby_current_ua_$tag = $&off_ua"

  * SETTLING FROM EN
  * Each node's final value is taken 300 ns after en. A node has settled once
  * it stays within 1% of its step, or 1 mV, of that value.
  let tfinal = ten + 300n
  let k = 1
  let worst_settle = 0
  while k <= 16
    set node = $nodes[$&k]
    set label = $labels[$&k]
    meas tran final find v($node) at=$&tfinal > /dev/null
    let initial = v($node)[0]
    let tol = abs(final - initial)*0.01
    if tol < 1m
      let tol = 1m
    end
    let outside = (abs(v($node) - final) gt tol) * (time lt tfinal)
    let settle_ns = (vecmax(outside*time) - ten)*1e9
    if settle_ns < 0
      let settle_ns = 0
    end
    echo "settle_ns_$labels[$&k]_$tags[$&pass] = $&settle_ns"
    if settle_ns > worst_settle
      let worst_settle = settle_ns
      set worst_node = $label
    end
    let k = k + 1
  end
  echo "settle_worst_ns_$tag = $&worst_settle"
  echo "settle_worst_node_$tag: $worst_node"

  * THRESHOLDS AT THE FIRST READ
  * The logic's synchroniser samples the outputs 8 cycles after amp_en rises,
  * 104.6 ns at 76.5 MHz. The string drops and the comparator inputs are checked
  * at 100 ns.
  let tread = ten + 100n
  let tread_start = tread - 1n
  let tfinal_start = tfinal - 1n
  let dlow = v(xdut.gbias) - v(xdut.glow)
  let dhigh = v(xdut.gbias) - v(xdut.ghigh)
  let clow = v(xdut.peak) - v(xdut.replow)
  let chigh = v(xdut.peak) - v(xdut.rephigh)
  meas tran dlow_read find dlow at=$&tread > /dev/null
  meas tran dlow_final find dlow at=$&tfinal > /dev/null
  meas tran dhigh_read find dhigh at=$&tread > /dev/null
  meas tran dhigh_final find dhigh at=$&tfinal > /dev/null
  meas tran clow_read avg clow from=$&tread_start to=$&tread > /dev/null
  meas tran clow_final avg clow from=$&tfinal_start to=$&tfinal > /dev/null
  meas tran chigh_read avg chigh from=$&tread_start to=$&tread > /dev/null
  meas tran chigh_final avg chigh from=$&tfinal_start to=$&tfinal > /dev/null
  let low_string_error_pct = (dlow_read/dlow_final - 1)*100
  let high_string_error_pct = (dhigh_read/dhigh_final - 1)*100
  let low_input_error_pct = (clow_read - clow_final)/dlow_final*100
  let high_input_error_pct = (chigh_read - chigh_final)/dhigh_final*100
  echo "low_string_error_pct_$tag = $&low_string_error_pct"
  echo "high_string_error_pct_$tag = $&high_string_error_pct"
  echo "low_input_error_pct_$tag = $&low_input_error_pct"
  echo "high_input_error_pct_$tag = $&high_input_error_pct"
  meas tran t_wake when v(amp_low)=$&vh fall=1 td=$&ten > /dev/null
  let wake_ns = (t_wake - ten)*1e9
  echo "wake_low_valid_ns_$tag = $&wake_ns"

  * OUTPUTS AT THE FIRST READ
  * A sits inside the window, so both outputs must read low by then.
  let tsample = ten + 104.6n
  meas tran low_at_read find v(amp_low) at=$&tsample > /dev/null
  meas tran high_at_read find v(amp_high) at=$&tsample > /dev/null
  meas tran low_after_read max v(amp_low) from=$&tsample to=320n > /dev/null
  meas tran high_after_read max v(amp_high) from=$&tsample to=320n > /dev/null
  echo "amp_low_at_read_v_$tag = $&low_at_read"
  echo "amp_high_at_read_v_$tag = $&high_at_read"
  echo "amp_low_max_after_read_v_$tag = $&low_after_read"
  echo "amp_high_max_after_read_v_$tag = $&high_after_read"

  * THRESHOLDS FROM THE RAMP
  meas tran t_low when v(amp_low)=$&vh fall=1 td=400n > /dev/null
  meas tran t_high when v(amp_high)=$&vh rise=1 td=400n > /dev/null
  let low_rising = 0.40 + (t_low - 400n)/960n*0.24
  let high_rising = 0.40 + (t_high - 400n)/960n*0.24
  echo "low_threshold_rising_v_$tag = $&low_rising"
  echo "high_threshold_rising_v_$tag = $&high_rising"

  let pass = pass + 1
end
.endc

.end
