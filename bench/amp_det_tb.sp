amp_det testbench

.include corner.inc
.include spice/amp_det.sp
.include spice/bias.sp

.option method=trap klu
.param fin=4.8e9 toff=2170n ton=2370n

* SUPPLIES
Vsup vdd 0 {vdd}
Vgnd vss 0 0
Vlog vdd_log 0 {vdd}

* TANK STAND-IN
* The amplitude follows actl, so every step and ramp below is in volts of A.
Vamp actl 0 pwl(
+ 0 0.40 200n 0.40 200.5n 0.50 300n 0.50 300.5n 0.62 400n 0.62 400.5n 0.52
+ 480n 0.52 480.5n 0.40 560n 0.40 960n 0.50 960.5n 0.53 1360n 0.63
+ 1760n 0.53 1760.5n 0.50 2160n 0.40 2170n 0.40 2170.5n 0.52 2450n 0.52)
Bsrcp srcp 0 V = {vdd} + v(actl)*sin(2*pi*fin*time)
Bsrcn srcn 0 V = {vdd} - v(actl)*sin(2*pi*fin*time)
Vinp srcp srcq dc 0 ac 1 $ input admittance probe
Rtp srcq outp 100 $ tank impedance at resonance
Rtn srcn outn 100

* BIAS AND ENABLE
* ib comes from the bias block's own leg, switched by amp_en. en and amp_en
* fall and rise together, as at the entry into STANDBY and in WAKE, where the
* detector must read within eight logic cycles. Diodes stand for the other legs' blocks.
Ven ensrc 0 pwl(0 {vdd} {toff} {vdd} {toff+0.2n} 0 {ton} 0 {ton+0.2n} {vdd})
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

* SYNCHRONISER INPUTS
XCWL amp_low vss cparasitic c=5f
XCWH amp_high vss cparasitic c=5f
Xsynclow qlow qlow_n clk amp_low vdd_log vdd_log vss sg13g2_dfrbp_1
Xsynchigh qhigh qhigh_n clk amp_high vdd_log vdd_log vss sg13g2_dfrbp_1
Vclk clk 0 0

.control
set num_threads=1
save actl i(vsup) i(vinp) outp amp_high amp_low en ib vdd vss xdut.enb xdut.ens xdut.ensl xdut.enslr xdut.gbias xdut.highb xdut.lowb xdut.nb xdut.pb xdut.peak xdut.rail xdut.rephigh xdut.replow xdut.xcmphigh.amp xdut.xcmphigh.mir xdut.xcmphigh.tail xdut.xcmplow.amp xdut.xcmplow.mir xdut.xcmplow.tail xdut.xnorhigh.net1 xdut.xnorlow.net1

* THIN-OXIDE DEVICES OF THE BLOCK, NAME D G S B
set devices = ( )
set devices = ( $devices xmdiode ib ib vss vss )
set devices = ( $devices xmpass ib xdut.ens xdut.nb vss )
set devices = ( $devices xmnoff xdut.nb xdut.enb vss vss )
set devices = ( $devices xmslowp xdut.enslr xdut.enb xdut.rail xdut.rail )
set devices = ( $devices xmslown xdut.ensl xdut.enb vss vss )
set devices = ( $devices xmpoff xdut.pb xdut.ensl vdd vdd )
set devices = ( $devices xmenbn xdut.enb xdut.ens vss vss )
set devices = ( $devices xmenbp xdut.enb xdut.ens xdut.rail xdut.rail )
set devices = ( $devices xmrail xdut.rail xdut.nb vss vss )
set devices = ( $devices xmpfeed xdut.pb xdut.nb vss vss )
set devices = ( $devices xmpdiode xdut.pb xdut.pb vdd vdd )
set devices = ( $devices xmstring xdut.gbias xdut.pb vdd vdd )
set devices = ( $devices xmtload xdut.peak xdut.pb vdd vdd )
set devices = ( $devices xmrlowload xdut.replow xdut.pb vdd vdd )
set devices = ( $devices xmrhighload xdut.rephigh xdut.pb vdd vdd )
set devices = ( $devices xcmplow.xmtail xdut.xcmplow.tail xdut.nb vss vss )
set devices = ( $devices xcmplow.xmina xdut.xcmplow.mir xdut.peak xdut.xcmplow.tail vss )
set devices = ( $devices xcmplow.xminb xdut.xcmplow.amp xdut.replow xdut.xcmplow.tail vss )
set devices = ( $devices xcmplow.xmmir xdut.xcmplow.mir xdut.xcmplow.mir vdd vdd )
set devices = ( $devices xcmplow.xmmirout xdut.xcmplow.amp xdut.xcmplow.mir vdd vdd )
set devices = ( $devices xcmplow.xmgain xdut.lowb xdut.xcmplow.amp vdd vdd )
set devices = ( $devices xcmplow.xmsink xdut.lowb xdut.nb vss vss )
set devices = ( $devices xcmplow.xmampoff xdut.xcmplow.amp xdut.ensl vdd vdd )
set devices = ( $devices xcmplow.xmoutoff xdut.lowb xdut.enb vss vss )
set devices = ( $devices xnorlow.xn0 amp_low xdut.enb vss vss )
set devices = ( $devices xnorlow.xn1 amp_low xdut.lowb vss vss )
set devices = ( $devices xnorlow.xp0 xdut.xnorlow.net1 xdut.enb xdut.rail xdut.rail )
set devices = ( $devices xnorlow.xp1 amp_low xdut.lowb xdut.xnorlow.net1 xdut.rail )
set devices = ( $devices xcmphigh.xmtail xdut.xcmphigh.tail xdut.nb vss vss )
set devices = ( $devices xcmphigh.xmina xdut.xcmphigh.mir xdut.rephigh xdut.xcmphigh.tail vss )
set devices = ( $devices xcmphigh.xminb xdut.xcmphigh.amp xdut.peak xdut.xcmphigh.tail vss )
set devices = ( $devices xcmphigh.xmmir xdut.xcmphigh.mir xdut.xcmphigh.mir vdd vdd )
set devices = ( $devices xcmphigh.xmmirout xdut.xcmphigh.amp xdut.xcmphigh.mir vdd vdd )
set devices = ( $devices xcmphigh.xmgain xdut.highb xdut.xcmphigh.amp vdd vdd )
set devices = ( $devices xcmphigh.xmsink xdut.highb xdut.nb vss vss )
set devices = ( $devices xcmphigh.xmampoff xdut.xcmphigh.amp xdut.ensl vdd vdd )
set devices = ( $devices xcmphigh.xmoutoff xdut.highb xdut.enb vss vss )
set devices = ( $devices xnorhigh.xn0 amp_high xdut.enb vss vss )
set devices = ( $devices xnorhigh.xn1 amp_high xdut.highb vss vss )
set devices = ( $devices xnorhigh.xp0 xdut.xnorhigh.net1 xdut.enb xdut.rail xdut.rail )
set devices = ( $devices xnorhigh.xp1 amp_high xdut.highb xdut.xnorhigh.net1 xdut.rail )

let ndev = 41
let vdd_v = @vsup[dc]
let corner_temp = $temp
if corner_temp > 100
  let shifted = corner_temp - 40
else
  let shifted = corner_temp + 40
end
set temps = ( $&corner_temp $&shifted )
set tags = ( nom shift )

let pass = 1
while pass <= 2
  set t = $temps[$&pass]
  set tag = $tags[$&pass]
  option temp=$t
  tran 10p 2450n 0 10p
  let vh = 0.45*vdd_v
  echo "temperature_c_$tag = $t"

  * STEP RESPONSE
  meas tran t_lowstep when v(amp_low)=$&vh fall=1 td=200n > /dev/null
  meas tran t_highstep when v(amp_high)=$&vh fall=1 td=400n > /dev/null
  let resp_low_ns = (t_lowstep - 200.25n)*1e9
  let resp_high_ns = (t_highstep - 400.25n)*1e9
  echo "response_low_ns_$tag = $&resp_low_ns"
  echo "response_high_ns_$tag = $&resp_high_ns"

  * THRESHOLDS FROM THE RAMPS
  * Each ramp moves A by 0.1 V in 400 ns, so a 10 ns lag reads as 2.5 mV.
  meas tran t_lowfall when v(amp_low)=$&vh fall=1 td=560n > /dev/null
  meas tran t_highrise when v(amp_high)=$&vh rise=1 td=960.5n > /dev/null
  meas tran t_highfall when v(amp_high)=$&vh fall=1 td=1360n > /dev/null
  meas tran t_lowrise when v(amp_low)=$&vh rise=1 td=1760.5n > /dev/null
  let low_rising = 0.40 + (t_lowfall - 560n)/400n*0.1
  let high_rising = 0.53 + (t_highrise - 960.5n)/399.5n*0.1
  let high_falling = 0.63 - (t_highfall - 1360n)/400n*0.1
  let low_falling = 0.50 - (t_lowrise - 1760.5n)/399.5n*0.1
  let ratio = high_rising/low_rising
  echo "low_threshold_rising_v_$tag = $&low_rising"
  echo "low_threshold_falling_v_$tag = $&low_falling"
  echo "high_threshold_rising_v_$tag = $&high_rising"
  echo "high_threshold_falling_v_$tag = $&high_falling"
  echo "high_over_low_$tag = $&ratio"

  * SUPPLY CURRENT
  meas tran i_on avg i(vsup) from=150n to=200n > /dev/null
  meas tran i_off avg i(vsup) from=2340n to=2370n > /dev/null
  let on_ua = -i_on*1e6
  let on_mw = -i_on*vdd_v*1e3
  let off_ua = -i_off*1e6
  echo "on_current_ua_$tag = $&on_ua"
  echo "on_power_mw_$tag = $&on_mw"
  echo "off_current_ua_$tag = $&off_ua"

  * OUTPUTS IN STANDBY
  meas tran low_standby max v(amp_low) from=2180n to=2370n > /dev/null
  meas tran high_standby max v(amp_high) from=2180n to=2370n > /dev/null
  echo "amp_low_standby_v_$tag = $&low_standby"
  echo "amp_high_standby_v_$tag = $&high_standby"

  * WAKE WITH A INSIDE THE WINDOW
  * amp_low reads high until the comparator settles.
  meas tran t_wake when v(amp_low)=$&vh fall=1 td=2370n > /dev/null
  let wake_ns = (t_wake - 2370.1n)*1e9
  echo "wake_low_valid_ns_$tag = $&wake_ns"

  * OXIDE STRESS
  * The span of a device's four terminals bounds every pair among them.
  let worst = 0
  let k = 1
  while k <= ndev
    let first = (k - 1)*5 + 1
    let second = first + 1
    set name = $devices[$&first]
    let hi = v($devices[$&second])
    let lo = hi
    let j = second + 1
    while j <= first + 4
      let node = v($devices[$&j])
      let hi = (hi + node + abs(hi - node))/2
      let lo = (lo + node - abs(lo - node))/2
      let j = j + 1
    end
    let span = vecmax(hi - lo)
    if span > worst
      let worst = span
      set worst_name = $name
    end
    let k = k + 1
  end
  echo "oxide_max_v_$tag = $&worst"
  echo "oxide_worst_device_$tag: $worst_name"

  let pass = pass + 1
end

* INPUT ADMITTANCE AT 4.8 GHZ
option temp=$temps[1]
ac lin 1 4.8e9 4.8e9
let yin = i(vinp)/v(outp)
let cin_ff = imag(yin)/(2*pi*4.8e9)*1e15
let rin_kohm = 1/real(yin)/1e3
echo "input_cap_ff = $&cin_ff"
echo "input_parallel_r_kohm = $&rin_kohm"
.endc

.end
