Varactor testbench: fine and proportional banks on a stand-in oscillator

.include corner.inc
.include spice/models/coil_pi.sp
.include spice/fine_bank.sp
.include spice/prop_bank.sp

.param fine=128 la=1 lb=0 aa=1 ab=0
.param c0={fine-2*floor(fine/2)} c1={floor(fine/2)-2*floor(fine/4)} c2={floor(fine/4)-2*floor(fine/8)}
.param c3={floor(fine/8)-2*floor(fine/16)} c4={floor(fine/16)-2*floor(fine/32)}
.param c5={floor(fine/32)-2*floor(fine/64)} c6={floor(fine/64)-2*floor(fine/128)} c7={floor(fine/128)}

* STAND-IN CORE
* Cross-coupled thick-oxide pair with a 1:50 tail mirror. With this coil a 5 mA
* tail gives only 0.27 V of amplitude, so the tail is raised to 7.5 mA for the
* 0.5 V at which the cells were sized, and to 12 mA for the stress runs.
.param iref=150u
.subckt varactor_tb_core outp outn vdd vss
iref vdd bias {iref}
xmbias bias bias vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xmtail tail bias vss vss sg13_lv_nmos w=100u l=0.5u ng=50
xctail tail vss cap_cmim w=26u l=26u
xmp outp outn tail vss sg13_hv_nmos w=192u l=0.45u ng=48
xmn outn outp tail vss sg13_hv_nmos w=192u l=0.45u ng=48
.ends varactor_tb_core

* SUPPLY
vsupply vdd 0 {vdd}
vtap vdd ct 0

* TANK
xcoil outp outn ct coil_pi
xcore outp outn vdd 0 varactor_tb_core
xcfix outp outn cap_cmim w=21.8u l=21.8u
vsfp outp fp 0
vsfn outn fn 0
vspp outp pp 0
vspn outn pn 0
xfine fp fn f0 f1 f2 f3 f4 f5 f6 f7 vdd 0 fine_bank
xprop pp pn pla plb paa pab vdd 0 prop_bank

* KICK
ikick outp outn pulse(0 200u 0.3n 20p 20p 100p 1)

* CODES
vf0 f0 0 {c0*vdd}
vf1 f1 0 {c1*vdd}
vf2 f2 0 {c2*vdd}
vf3 f3 0 {c3*vdd}
vf4 f4 0 {c4*vdd}
vf5 f5 0 {c5*vdd}
vf6 f6 0 {c6*vdd}
vf7 f7 0 {c7*vdd}
vla pla 0 {la*vdd}
vlb plb 0 {lb*vdd}
vaa paa 0 {aa*vdd}
vab pab 0 {ab*vdd}

.option method=trap

.control
* RUNS
* Fine codes with the proportional units parked, then each half toggled at mid
* code, then the two ends of the fine range at the largest amplitude for stress.
let runs = 11
let codes = 128*unitvec(runs)
let codes[0] = 0
let codes[1] = 1
let codes[2] = 2
let codes[3] = 255
let codes[9] = 255
let codes[10] = 0
let irefs = 180u*unitvec(runs)
let irefs[9] = 240u
let irefs[10] = 240u
let las = unitvec(runs)
let lbs = 0*unitvec(runs)
let aas = unitvec(runs)
let abs_ = 0*unitvec(runs)
let las[5] = 0
let lbs[6] = 1
let aas[7] = 0
let abs_[8] = 1
let freq = 0*unitvec(runs)
let amp = 0*unitvec(runs)
let cfine = 0*unitvec(runs)
let cprop = 0*unitvec(runs)
let stress = 0*unitvec(runs)
let failed = 0

save v(outp) v(outn) i(vsfp) i(vsfn) i(vspp) i(vspn) v(xfine.ctrl0) v(xfine.xb0_0.gp) v(xfine.xb0_0.gn) v(xfine.ctrl7) v(xfine.xb7_0.gp) v(xfine.xb7_0.gn) v(xprop.ctrla) v(xprop.xla.gp) v(xprop.xla.gn) v(xprop.ctrlaa) v(xprop.xaa0.gp) v(xprop.xaa0.gn)

let run = 0
while run < runs
  let code = codes[run]
  let vla = las[run]
  let vlb = lbs[run]
  let vaa = aas[run]
  let vab = abs_[run]
  let ir = irefs[run]
  alterparam fine=$&code
  alterparam la=$&vla
  alterparam lb=$&vlb
  alterparam aa=$&vaa
  alterparam ab=$&vab
  alterparam iref=$&ir
  reset
  tran 4p 42n 0 4p

  * PERIOD
  * Least-squares slope through 151 rising zero crossings. The end points alone
  * scatter by about 5 ppm from run to run, a third of the fine LSB.
  * A failed measure prints an error line, which fails the run.
  let vd = v(outp) - v(outn)
  let crossings = 0*unitvec(151)
  let index = 0
  while index < 151
    let count = index + 1
    meas tran tcross when vd=0 rise=$&count td=10n
    let crossings[index] = tcross
    let index = index + 1
  end
  let cycle = vector(151)
  let centred = cycle - mean(cycle)
  let period = mean(centred*(crossings - mean(crossings)))/mean(centred*centred)
  let tstart = crossings[0]
  let tstop = crossings[150]
  set tstart = $&tstart
  set tstop = $&tstop
  set period = $&period

  * BANK CAPACITANCE
  * Differential current projected on the slope of vd over the same 150 cycles.
  linearize
  let win = (time ge $tstart) * (time le $tstop)
  let vd = v(outp) - v(outn)
  let slope = deriv(vd)*win
  let cf = mean((i(vsfp) - i(vsfn))/2*slope)/mean(slope*slope)
  let cp = mean((i(vspp) - i(vspn))/2*slope)/mean(slope*slope)
  let peak = vecmax(vd*win)/2
  set peak = $&peak
  set cf = $&cf
  set cp = $&cp

  * THIN-OXIDE STRESS
  let worst = 0
  let worst = max(worst, vecmax(abs(v(xfine.xb0_0.gp) - v(xfine.ctrl0))*win))
  let worst = max(worst, vecmax(abs(v(xfine.xb0_0.gn) - v(xfine.ctrl0))*win))
  let worst = max(worst, vecmax(abs(v(xfine.xb7_0.gp) - v(xfine.ctrl7))*win))
  let worst = max(worst, vecmax(abs(v(xfine.xb7_0.gn) - v(xfine.ctrl7))*win))
  let worst = max(worst, vecmax(abs(v(xprop.xla.gp) - v(xprop.ctrla))*win))
  let worst = max(worst, vecmax(abs(v(xprop.xla.gn) - v(xprop.ctrla))*win))
  let worst = max(worst, vecmax(abs(v(xprop.xaa0.gp) - v(xprop.ctrlaa))*win))
  let worst = max(worst, vecmax(abs(v(xprop.xaa0.gn) - v(xprop.ctrlaa))*win))
  let worst = max(worst, vecmax(v(xfine.xb0_0.gp)*win))
  let worst = max(worst, vecmax(v(xfine.xb7_0.gp)*win))
  let worst = max(worst, vecmax(v(xprop.xla.gp)*win))
  let worst = max(worst, vecmax(v(xprop.xaa0.gp)*win))
  set worst = $&worst

  setplot const
  if $tstop > $tstart and $tstart > 0 and $period > 0
    let freq[run] = 1/$period
  else
    let failed = failed + 1
  end
  let amp[run] = $peak
  let fr = freq[run]
  set fhz = $&fr
  let cfine[run] = $cf
  let cprop[run] = $cp
  let stress[run] = $worst
  echo run $&run fine $&code la $&vla lb $&vlb aa $&vaa ab $&vab iref $&ir f_hz $fhz amp $peak cfine $cf cprop $cp stress $worst
  destroy all
  let run = run + 1
end

* RESULTS
let mhz = freq/1e6
let lsb_mhz = mhz[1] - mhz[0]
let lsb2_mhz = (mhz[2] - mhz[0])/2
let fine_range_mhz = mhz[3] - mhz[0]
let fine_mid_mhz = mhz[4] - mhz[0]
let prop_low_mhz = mhz[6] - mhz[5]
let prop_low_a_mhz = mhz[4] - mhz[5]
let prop_low_b_mhz = mhz[6] - mhz[4]
let prop_acq_mhz = mhz[8] - mhz[7]
let prop_acq_a_mhz = mhz[4] - mhz[7]
let prop_acq_b_mhz = mhz[8] - mhz[4]
let f_mid_ghz = mhz[4]/1000
let amp_mid_v = amp[4]
let c_fine_mid_ff = cfine[4]*1e15
let c_prop_mid_ff = cprop[4]*1e15
let c_banks_mid_ff = c_fine_mid_ff + c_prop_mid_ff
let c_fine_range_ff = (cfine[0] - cfine[3])*1e15
let amp_stress_v = min(amp[9], amp[10])
let thin_oxide_nominal_v = vecmax(stress[0,8])
let thin_oxide_max_v = vecmax(stress)
let failed_measures = failed
echo lsb_mhz = $&lsb_mhz
echo lsb2_mhz = $&lsb2_mhz
echo fine_range_mhz = $&fine_range_mhz
echo fine_mid_mhz = $&fine_mid_mhz
echo prop_low_mhz = $&prop_low_mhz
echo prop_low_a_mhz = $&prop_low_a_mhz
echo prop_low_b_mhz = $&prop_low_b_mhz
echo prop_acq_mhz = $&prop_acq_mhz
echo prop_acq_a_mhz = $&prop_acq_a_mhz
echo prop_acq_b_mhz = $&prop_acq_b_mhz
echo f_mid_ghz = $&f_mid_ghz
echo amp_mid_v = $&amp_mid_v
echo c_fine_mid_ff = $&c_fine_mid_ff
echo c_prop_mid_ff = $&c_prop_mid_ff
echo c_banks_mid_ff = $&c_banks_mid_ff
echo c_fine_range_ff = $&c_fine_range_ff
echo amp_stress_v = $&amp_stress_v
echo thin_oxide_nominal_v = $&thin_oxide_nominal_v
echo thin_oxide_max_v = $&thin_oxide_max_v
echo failed_measures = $&failed_measures
.endc

.end
