Tank testbench: coil, oscillator core, coarse bank and bias

.include corner.inc
.include spice/models/coil_pi.sp
.include spice/bias.sp
.include spice/vco_core.sp
.include spice/coarse_bank.sp

.param coarse=0 tail=4
.param nth={floor(coarse/4)} bit1={floor(coarse/2)-2*floor(coarse/4)} bit0={coarse-2*floor(coarse/2)}
.param t0={tail-2*floor(tail/2)} t1={floor(tail/2)-2*floor(tail/4)} t2={floor(tail/4)}
.param tedge=50p

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
vtap vdd ct 0
iref vdd iref 20u
ven en 0 pwl(0 0 0.1n 0 {0.1n+tedge} {vdd})
xbias iref en ib_vco ib_div ib_c2c ib_buf vpin vdd 0 bias
xmdiv ib_div ib_div 0 0 sg13_lv_nmos w=1u l=0.5u ng=1
xmc2c ib_c2c ib_c2c 0 0 sg13_lv_nmos w=1u l=0.5u ng=1
xmbuf ib_buf ib_buf 0 0 sg13_lv_nmos w=1u l=0.5u ng=1

* TANK
xcoil outp outn ct coil_pi
xcore outp outn ib_vco tail0 tail1 tail2 vdd 0 vco_core
xbank outp outn th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 b0 b1 vpin vdd 0 coarse_bank

* STAND-IN LOADS
* Fine and proportional banks together 100 fF, divider and buffer inputs 40 fF.
xcvar outp outn cap_cmim w=8.1u l=8.1u
xcin outp outn cap_cmim w=5.1u l=5.1u

* KICK
ikick outp outn pulse(0 1m 0.3n 20p 20p 100p 1)

* CODES
vtail0 tail0 0 pwl(0 0 0.1n 0 {0.1n+tedge} {t0*vdd})
vtail1 tail1 0 pwl(0 0 0.1n 0 {0.1n+tedge} {t1*vdd})
vtail2 tail2 0 pwl(0 0 0.1n 0 {0.1n+tedge} {t2*vdd})
vb0 b0 0 pwl(0 0 0.1n 0 {0.1n+tedge} {bit0*vdd})
vb1 b1 0 pwl(0 0 0.1n 0 {0.1n+tedge} {bit1*vdd})
vth1 th1 0 pwl(0 0 0.1n 0 {0.1n+tedge} {(nth >= 1)*vdd})
vth2 th2 0 pwl(0 0 0.1n 0 {0.1n+tedge} {(nth >= 2)*vdd})
vth3 th3 0 pwl(0 0 0.1n 0 {0.1n+tedge} {(nth >= 3)*vdd})
vth4 th4 0 pwl(0 0 0.1n 0 {0.1n+tedge} {(nth >= 4)*vdd})
vth5 th5 0 pwl(0 0 0.1n 0 {0.1n+tedge} {(nth >= 5)*vdd})
vth6 th6 0 pwl(0 0 0.1n 0 {0.1n+tedge} {(nth >= 6)*vdd})
vth7 th7 0 pwl(0 0 0.1n 0 {0.1n+tedge} {(nth >= 7)*vdd})
vth8 th8 0 pwl(0 0 0.1n 0 {0.1n+tedge} {(nth >= 8)*vdd})
vth9 th9 0 pwl(0 0 0.1n 0 {0.1n+tedge} {(nth >= 9)*vdd})
vth10 th10 0 pwl(0 0 0.1n 0 {0.1n+tedge} {(nth >= 10)*vdd})
vth11 th11 0 pwl(0 0 0.1n 0 {0.1n+tedge} {(nth >= 11)*vdd})
vth12 th12 0 pwl(0 0 0.1n 0 {0.1n+tedge} {(nth >= 12)*vdd})
vth13 th13 0 pwl(0 0 0.1n 0 {0.1n+tedge} {(nth >= 13)*vdd})
vth14 th14 0 pwl(0 0 0.1n 0 {0.1n+tedge} {(nth >= 14)*vdd})
vth15 th15 0 pwl(0 0 0.1n 0 {0.1n+tedge} {(nth >= 15)*vdd})

.option method=trap
.option reltol=1e-4

.control
set tstop = 30n
set tfrom = 20n

* TUNING AT THE NOMINAL TAIL CODE
foreach code 0 1 31 32 62 63
  alterparam coarse = $code
  alterparam tail = 4
  reset
  tran 4.2p $tstop 0 4.2p
  let vd = v(outp) - v(outn)
  meas tran ta when vd=0 td=$tfrom rise=1
  meas tran tb when vd=0 td=$tfrom rise=41
  meas tran hi max v(outp) from=$tfrom to=$tstop
  meas tran lo min v(outp) from=$tfrom to=$tstop
  meas tran itap avg i(vtap) from=$tfrom to=$tstop
  let f = 40 / (tb - ta) / 1e9
  let amp = (hi - lo) / 2
  let itail = itap * 1e3
  if amp < 0.05
    echo "Error: no oscillation at coarse code $code, tail code 4"
  end
  echo "freq_ghz_code_$code = $&f"
  echo "amp_v_code_$code = $&amp"
  echo "itail_ma_code_$code = $&itail"
end

* LARGEST TAIL CODE
* Code 0 leaves every cell off at the largest swing. Code 62 leaves only b0 off
* and loads the tank with every on switch. The floating nodes settle more slowly
* than the frequency, so these runs are longer.
set tstop = 50n
set tfrom = 40n
foreach code 0 62
  alterparam coarse = $code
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
  let vpinds = v(xbank.xcellb0.pin) - v(xbank.xcellb0.a)
  meas tran pinds max vpinds from=$tfrom to=$tstop
  echo "pin_vds_max_v_tail7_code_$code = $&pinds"
end

* On switch at code 62: gate to the lower of its two channel terminals
let vgs_a = v(xbank.en1) - v(xbank.xcell1.a)
let vgs_b = v(xbank.en1) - v(xbank.xcell1.b)
meas tran gsa max vgs_a from=$tfrom to=$tstop
meas tran gsb max vgs_b from=$tfrom to=$tstop
let gsmax = max(gsa, gsb)
echo "on_switch_vgs_max_v = $&gsmax"
.endc
.end
