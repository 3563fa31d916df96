Tank testbench: coil, oscillator core, banks, divider and buffer loads, bias

.include corner.inc
.include spice/models/coil_pi.sp
.include spice/bias.sp
.include spice/vco_core.sp
.include spice/coarse_bank.sp
.include spice/fine_bank.sp
.include spice/prop_bank.sp
.include spice/cml_div2.sp
.include spice/cml_to_cmos.sp
.include spice/cml_buf.sp

.param coarse=0 tail=4 fine=128
.param nth={floor(coarse/4)} bit1={floor(coarse/2)-2*floor(coarse/4)} bit0={coarse-2*floor(coarse/2)}
.param t0={tail-2*floor(tail/2)} t1={floor(tail/2)-2*floor(tail/4)} t2={floor(tail/4)}
.param fb0={fine-2*floor(fine/2)} fb1={floor(fine/2)-2*floor(fine/4)} fb2={floor(fine/4)-2*floor(fine/8)}
.param fb3={floor(fine/8)-2*floor(fine/16)} fb4={floor(fine/16)-2*floor(fine/32)} fb5={floor(fine/32)-2*floor(fine/64)}
.param fb6={floor(fine/64)-2*floor(fine/128)} fb7={floor(fine/128)}

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
vtap vdd ct 0
iref vdd iref 20u
ven en 0 {vdd}
xbias iref en ib_vco ib_div ib_c2c ib_buf vpin vdd 0 bias

* TANK
xcoil outp outn ct coil_pi
xcore outp outn ib_vco tail0 tail1 tail2 vdd 0 vco_core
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

* KICK
ikick outp outn pulse(0 1m 0.3n 20p 20p 100p 1)

* CODES
* Static, so the operating point holds the bias and the codes and only the kick
* starts the oscillator.
vtail0 tail0 0 {t0*vdd}
vtail1 tail1 0 {t1*vdd}
vtail2 tail2 0 {t2*vdd}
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
set runs = ( 255 63000 0 1000 62000 63255 )
set stress = ( 0 62 )
set tstop = 20n

* TUNING AT THE NOMINAL TAIL CODE
* Each run is coarse * 1000 + fine. The band edges come first, then the
* coarse steps at both ends and the fine range at both ends.
foreach run $runs
  let coarse_code = floor($run / 1000)
  let fine_code = $run - 1000 * coarse_code
  alterparam coarse = $&coarse_code
  alterparam fine = $&fine_code
  alterparam tail = 4
  reset
  tran 4.2p $tstop 0 4.2p
  let vd = v(outp) - v(outn)
  let ta = 0
  let tb = 0
  meas tran ta when vd=0 td=12n rise=1
  meas tran tb when vd=0 td=12n rise=31
  meas tran hi_early max v(outp) from=9n to=10n
  meas tran lo_early min v(outp) from=9n to=10n
  meas tran hi max v(outp) from=18n to=20n
  meas tran lo min v(outp) from=18n to=20n
  meas tran itap avg i(vtap) from=12n to=20n
  let amp = (hi - lo) / 2
  let amp_early = (hi_early - lo_early) / 2
  let itail = itap * 1e3
  if tb <= ta
    echo "Error: no frequency at run $run, tail code 4"
  end
  let f = 30 / (tb - ta) / 1e9
  if amp < 0.05
    echo "Error: no oscillation at run $run, tail code 4"
  end
  if amp_early < 0.9 * amp
    echo "Error: amplitude not settled by 10 ns at run $run, tail code 4"
  end
  echo "freq_ghz_run_$run = $&f"
  echo "amp_v_run_$run = $&amp"
  echo "amp10ns_v_run_$run = $&amp_early"
  echo "itail_ma_run_$run = $&itail"
end

* LARGEST TAIL CODE
* Code 0 leaves every cell off at the largest swing. Code 62 leaves only b0 off
* and loads the tank with every on switch. The floating nodes settle more slowly
* than the frequency, so these runs are longer.
set tstop = 40n
set tfrom = 30n
foreach code $stress
  alterparam coarse = $code
  alterparam fine = 128
  alterparam tail = 7
  reset
  tran 4.2p $tstop 0 4.2p
  meas tran hi max v(outp) from=$tfrom to=$tstop
  meas tran lo min v(outp) from=$tfrom to=$tstop
  meas tran itap avg i(vtap) from=$tfrom to=$tstop
  let amp = (hi - lo) / 2
  let itail = itap * 1e3
  if amp < 0.05
    echo "Error: no oscillation at coarse code $code, tail code 7"
  end
  echo "amp_v_tail7_code_$code = $&amp"
  echo "itail_ma_tail7_code_$code = $&itail"
  meas tran offa_min min v(xbank.xcellb0.a) from=$tfrom to=$tstop
  meas tran offa_max max v(xbank.xcellb0.a) from=$tfrom to=$tstop
  meas tran offb_min min v(xbank.xcellb0.b) from=$tfrom to=$tstop
  meas tran offb_max max v(xbank.xcellb0.b) from=$tfrom to=$tstop
  let fmin = min(vecmin(offa_min), vecmin(offb_min))
  let fmax = max(vecmax(offa_max), vecmax(offb_max))
  echo "float_min_v_tail7_code_$code = $&fmin"
  echo "float_max_v_tail7_code_$code = $&fmax"
  let vpinds = v(xbank.fol) - v(xbank.xcellb0.a)
  meas tran pinds max vpinds from=$tfrom to=$tstop
  echo "pin_vds_max_v_tail7_code_$code = $&pinds"
  if $code > 3
    * On switch: gate to the lower of its two channel terminals
    let vgs_a = v(xbank.xcell1.gate) - v(xbank.xcell1.a)
    let vgs_b = v(xbank.xcell1.gate) - v(xbank.xcell1.b)
    meas tran gsa max vgs_a from=$tfrom to=$tstop
    meas tran gsb max vgs_b from=$tfrom to=$tstop
    let gsmax = max(gsa, gsb)
    echo "on_switch_vgs_max_v_code_$code = $&gsmax"
  end
end
.endc
.end
