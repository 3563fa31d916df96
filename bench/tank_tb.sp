Tank testbench: coil, oscillator core, banks, divider and buffer loads, bias

.include corner.inc
.include spice/models/coil_pi.sp
.include spice/bias.sp
.include spice/vco_core.sp
.include spice/coarse_bank.sp
.include spice/fine_bank.sp
.include spice/prop_bank.sp
.include spice/cml_div2.sp
.include spice/clock_rail.sp
.include spice/cml_to_cmos.sp
.include spice/cml_buf.sp

.param coarse=0 fine=128 code1=0 code2=0 code3=0 tstep1=30n tstep2=40n
.func bitof(c,w) {floor(c/w) - 2*floor(c/(2*w))}
.param nth={floor(coarse/4)} bit1={floor(coarse/2)-2*floor(coarse/4)} bit0={coarse-2*floor(coarse/2)}
.param fb0={fine-2*floor(fine/2)} fb1={floor(fine/2)-2*floor(fine/4)} fb2={floor(fine/4)-2*floor(fine/8)}
.param fb3={floor(fine/8)-2*floor(fine/16)} fb4={floor(fine/16)-2*floor(fine/32)} fb5={floor(fine/32)-2*floor(fine/64)}
.param fb6={floor(fine/64)-2*floor(fine/128)} fb7={floor(fine/128)}

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
vtap vdd ct 0
iref vdd iref 20u
ven en 0 {vdd}
xbias iref en en ib_vco ib_div ib_c2c ib_buf ib_amp vpin vdd 0 bias
xmamp ib_amp ib_amp 0 0 sg13_lv_nmos w=2u l=1u ng=1 $ amplitude detector input

* TANK
xcoil outp outn ct coil_pi
xcore outp outn ib_vco tail0 tail1 tail2 tail3 tail_en vdd 0 vco_core
xbank outp outn th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 b0 b1 vpin en vdd 0 coarse_bank

* TANK LOADS
xfine outp outn f0 f1 f2 f3 f4 f5 f6 f7 en vdd 0 fine_bank
xprop outp outn pla plb paa pab en vdd 0 prop_bank
xdiv outp outn ib_div d2p d2n vdd 0 cml_div2
xconv d2p d2n ib_c2c d2 vdd 0 cml_to_cmos
xbuf outp outn ib_buf lo_p lo_n vdd 0 cml_buf
xclop lo_p 0 cap_cmim w=8.16u l=8.16u
xclon lo_n 0 cap_cmim w=8.16u l=8.16u
xwtp outp 0 cparasitic c=15f
xwtn outn 0 cparasitic c=15f
xwpin vpin 0 cparasitic c=5f

* KICK
ikick outp outn pulse(0 1m 0.3n 20p 20p 100p 1)

* CODES
* Static, so the operating point holds the bias and the codes and only the kick
* starts the oscillator.
vtailen tail_en 0 {vdd}

* TAIL CODE
* Three codes in turn, each through a kit buffer, so the settling of a tail step
* is read in the same run as the start-up.
vtsrc0 tsrc0 0 pwl(0 {vdd*bitof(code1,1)} {tstep1} {vdd*bitof(code1,1)} {tstep1+100p} {vdd*bitof(code2,1)} {tstep2} {vdd*bitof(code2,1)} {tstep2+100p} {vdd*bitof(code3,1)})
vtsrc1 tsrc1 0 pwl(0 {vdd*bitof(code1,2)} {tstep1} {vdd*bitof(code1,2)} {tstep1+100p} {vdd*bitof(code2,2)} {tstep2} {vdd*bitof(code2,2)} {tstep2+100p} {vdd*bitof(code3,2)})
vtsrc2 tsrc2 0 pwl(0 {vdd*bitof(code1,4)} {tstep1} {vdd*bitof(code1,4)} {tstep1+100p} {vdd*bitof(code2,4)} {tstep2} {vdd*bitof(code2,4)} {tstep2+100p} {vdd*bitof(code3,4)})
vtsrc3 tsrc3 0 pwl(0 {vdd*bitof(code1,8)} {tstep1} {vdd*bitof(code1,8)} {tstep1+100p} {vdd*bitof(code2,8)} {tstep2} {vdd*bitof(code2,8)} {tstep2+100p} {vdd*bitof(code3,8)})
xdrvt0 tail0 tsrc0 vdd 0 sg13g2_buf_1
xdrvt1 tail1 tsrc1 vdd 0 sg13g2_buf_1
xdrvt2 tail2 tsrc2 vdd 0 sg13g2_buf_1
xdrvt3 tail3 tsrc3 vdd 0 sg13g2_buf_1

vpla pla 0 {vdd}
vplb plb 0 0
vpaa paa 0 {vdd}
vpab pab 0 0
vf0 f0 0 {fb0*vdd}
vf1 f1 0 {fb1*vdd}
vf2 f2 0 {fb2*vdd}
vf3 f3 0 {fb3*vdd}
vf4 f4 0 {fb4*vdd}
vf5 f5 0 {fb5*vdd}
vf6 f6 0 {fb6*vdd}
vf7 f7 0 {fb7*vdd}
vb0 b0 0 {bit0*vdd}
vb1 b1 0 {bit1*vdd}
vth1 th1 0 {(nth >= 1)*vdd}
vth2 th2 0 {(nth >= 2)*vdd}
vth3 th3 0 {(nth >= 3)*vdd}
vth4 th4 0 {(nth >= 4)*vdd}
vth5 th5 0 {(nth >= 5)*vdd}
vth6 th6 0 {(nth >= 6)*vdd}
vth7 th7 0 {(nth >= 7)*vdd}
vth8 th8 0 {(nth >= 8)*vdd}
vth9 th9 0 {(nth >= 9)*vdd}
vth10 th10 0 {(nth >= 10)*vdd}
vth11 th11 0 {(nth >= 11)*vdd}
vth12 th12 0 {(nth >= 12)*vdd}
vth13 th13 0 {(nth >= 13)*vdd}
vth14 th14 0 {(nth >= 14)*vdd}
vth15 th15 0 {(nth >= 15)*vdd}

.option method=trap
.option reltol=1e-4


.control
* Each run is coarse * 1000000 + code1 * 10000 + code2 * 100 + code3, at fine code 128.
set runs = ( 25000204 0000215 32000204 63000408 )
set tstop = 50n

save v(outp) v(outn) i(vtap) v(vpin) v(xcore.tail) v(xbank.xcellb0.a) v(xbank.xcellb0.b)

foreach run $runs
  let coarse_code = floor($run / 1000000)
  let first = floor(($run - 1000000 * coarse_code) / 10000)
  let second = floor(($run - 1000000 * coarse_code - 10000 * first) / 100)
  let third = $run - 1000000 * coarse_code - 10000 * first - 100 * second
  alterparam coarse = $&coarse_code
  alterparam code1 = $&first
  alterparam code2 = $&second
  alterparam code3 = $&third
  alterparam fine = 128
  reset
  tran 4.2p $tstop 0 4.2p
  let vd = v(outp) - v(outn)

  * SWING, CURRENT AND FREQUENCY AT THE END OF EACH CODE
  let ends = vector(3)
  let ends[0] = 30n
  let ends[1] = 40n
  let ends[2] = $tstop
  let codes = vector(3)
  let codes[0] = first
  let codes[1] = second
  let codes[2] = third
  let k = 0
  while k < 3
    let tend = ends[k]
    let tswing = tend - 2n
    let tcurrent = tend - 4n
    let tfreq = tend - 8n
    let ta = 0
    let tb = 0
    let hi = 0
    let lo = 0
    let itap = 0
    meas tran ta when vd=0 td=$&tfreq rise=1
    meas tran tb when vd=0 td=$&tfreq rise=26
    meas tran hi max v(outp) from=$&tswing to=$&tend
    meas tran lo min v(outp) from=$&tswing to=$&tend
    meas tran itap avg i(vtap) from=$&tcurrent to=$&tend
    let amp = (hi - lo) / 2
    let itail = itap * 1e3
    let code = codes[k]
    set cs = "$&coarse_code"
    set cd = "$&code"
    if amp < 0.05
      echo "Error: no oscillation at run $run, tail code $&code"
    end
    if tb <= ta
      echo "Error: no frequency at run $run, tail code $&code"
    end
    let f = 25 / (tb - ta) / 1e6
    echo "amp_v_coarse_{$cs}_tail_{$cd} = $&amp"
    echo "itail_ma_coarse_{$cs}_tail_{$cd} = $&itail"
    echo "freq_mhz_coarse_{$cs}_tail_{$cd} = $&f"
    let k = k + 1
  end

  * SETTLING OF THE FIRST CODE
  * Swing of each cycle against its mean over the last 2 ns of the first code.
  * The settling time is the end of the last cycle more than 1% away, from the kick.
  let hi = 0
  let lo = 0
  meas tran hi max v(outp) from=28n to=30n
  meas tran lo min v(outp) from=28n to=30n
  let amp = (hi - lo) / 2
  let period = 1 / (f * 1e6)
  let t = 0.5n
  let tlast = 0
  while t < 30n - period
    let tend = t + period
    let cmax = 0
    let cmin = 0
    meas tran cmax max v(outp) from=$&t to=$&tend
    meas tran cmin min v(outp) from=$&t to=$&tend
    let camp = (cmax - cmin) / 2
    if abs(camp - amp) > 0.01 * amp
      let tlast = tend
    end
    let t = tend
  end
  let settle = (tlast - 0.3n) * 1e9
  set cd = "$&first"
  if tlast > 27n
    echo "Error: swing not settled at run $run"
  end
  echo "settle_ns_coarse_{$cs}_tail_{$cd} = $&settle"

  * PINNING NODE AFTER THE KICK
  * Time from the kick until vpin stays within 0.5 mV (65 kHz) of its value at 30 ns.
  let pinend = 0
  meas tran pinend avg v(vpin) from=28n to=30n
  let pindev = abs(v(vpin) - pinend)
  let pinpeak = 0
  meas tran pinpeak max pindev from=0.3n to=30n
  let tpin = 0
  meas tran tpin when pindev=0.5m fall=last from=0.3n to=30n
  let pinsettle = (tpin - 0.3n) * 1e9
  if pinpeak < 0.5m
    let pinsettle = 0
  else
    if tpin < 0.3n
      echo "Error: vpin never within 0.5 mV at run $run"
    end
  end
  let pinpeak = pinpeak * 1e3
  echo "vpin_kick_mv_coarse_{$cs}_tail_{$cd} = $&pinpeak"
  echo "vpin_settle_ns_coarse_{$cs}_tail_{$cd} = $&pinsettle"

  * STRESS AT THE LAST CODE
  set cd = "$&third"
  let tailmax = 0
  let fmin = 0
  let fmax = 0
  meas tran tailmax max v(xcore.tail) from=45n to=$tstop
  meas tran fmax max v(xbank.xcellb0.a) from=45n to=$tstop
  meas tran fmin min v(xbank.xcellb0.a) from=45n to=$tstop
  echo "tail_node_max_v_coarse_{$cs}_tail_{$cd} = $&tailmax"
  echo "float_max_v_coarse_{$cs}_tail_{$cd} = $&fmax"
  echo "float_min_v_coarse_{$cs}_tail_{$cd} = $&fmin"
end
.endc
.end
