Varactor testbench: fine and proportional banks on a stand-in oscillator

.include corner.inc
.include spice/models/coil_pi.sp
.include spice/fine_bank.sp
.include spice/prop_bank.sp

.param fine=128 la=1 lb=0 aa=1 ab=0 en0=1
.func bit(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}

* CODE SEQUENCE
* Static runs hold the first state. The settling run moves to states 1, 2 and 3
* at t1, t2 and t3 and raises en at ten.
.param fine1=128 fine2=0 fine3=255
.param la1=1 lb1=1 aa1=1 ab1=1 la2=0 lb2=0 aa2=0 ab2=0 la3=1 lb3=1 aa3=1 ab3=1
.param ten=1 t1=2 t2=3 t3=4 tedge=50p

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
vsupf vdd vddf 0
vsupp vdd vddp 0
xfine fp fn f0 f1 f2 f3 f4 f5 f6 f7 en vddf 0 fine_bank
xprop pp pn pla plb paa pab en vddp 0 prop_bank

* KICK
ikick outp outn pulse(0 200u 0.3n 20p 20p 100p 1)

* CODES
* Logic-like sources, 50 ps edges behind 100 ohm.
vf0 f0s 0 pwl(0 {bit(fine,1)*vdd} {t1} {bit(fine,1)*vdd} {t1+tedge} {bit(fine1,1)*vdd} {t2} {bit(fine1,1)*vdd} {t2+tedge} {bit(fine2,1)*vdd} {t3} {bit(fine2,1)*vdd} {t3+tedge} {bit(fine3,1)*vdd})
vf1 f1s 0 pwl(0 {bit(fine,2)*vdd} {t1} {bit(fine,2)*vdd} {t1+tedge} {bit(fine1,2)*vdd} {t2} {bit(fine1,2)*vdd} {t2+tedge} {bit(fine2,2)*vdd} {t3} {bit(fine2,2)*vdd} {t3+tedge} {bit(fine3,2)*vdd})
vf2 f2s 0 pwl(0 {bit(fine,4)*vdd} {t1} {bit(fine,4)*vdd} {t1+tedge} {bit(fine1,4)*vdd} {t2} {bit(fine1,4)*vdd} {t2+tedge} {bit(fine2,4)*vdd} {t3} {bit(fine2,4)*vdd} {t3+tedge} {bit(fine3,4)*vdd})
vf3 f3s 0 pwl(0 {bit(fine,8)*vdd} {t1} {bit(fine,8)*vdd} {t1+tedge} {bit(fine1,8)*vdd} {t2} {bit(fine1,8)*vdd} {t2+tedge} {bit(fine2,8)*vdd} {t3} {bit(fine2,8)*vdd} {t3+tedge} {bit(fine3,8)*vdd})
vf4 f4s 0 pwl(0 {bit(fine,16)*vdd} {t1} {bit(fine,16)*vdd} {t1+tedge} {bit(fine1,16)*vdd} {t2} {bit(fine1,16)*vdd} {t2+tedge} {bit(fine2,16)*vdd} {t3} {bit(fine2,16)*vdd} {t3+tedge} {bit(fine3,16)*vdd})
vf5 f5s 0 pwl(0 {bit(fine,32)*vdd} {t1} {bit(fine,32)*vdd} {t1+tedge} {bit(fine1,32)*vdd} {t2} {bit(fine1,32)*vdd} {t2+tedge} {bit(fine2,32)*vdd} {t3} {bit(fine2,32)*vdd} {t3+tedge} {bit(fine3,32)*vdd})
vf6 f6s 0 pwl(0 {bit(fine,64)*vdd} {t1} {bit(fine,64)*vdd} {t1+tedge} {bit(fine1,64)*vdd} {t2} {bit(fine1,64)*vdd} {t2+tedge} {bit(fine2,64)*vdd} {t3} {bit(fine2,64)*vdd} {t3+tedge} {bit(fine3,64)*vdd})
vf7 f7s 0 pwl(0 {bit(fine,128)*vdd} {t1} {bit(fine,128)*vdd} {t1+tedge} {bit(fine1,128)*vdd} {t2} {bit(fine1,128)*vdd} {t2+tedge} {bit(fine2,128)*vdd} {t3} {bit(fine2,128)*vdd} {t3+tedge} {bit(fine3,128)*vdd})
vla plas 0 pwl(0 {la*vdd} {t1} {la*vdd} {t1+tedge} {la1*vdd} {t2} {la1*vdd} {t2+tedge} {la2*vdd} {t3} {la2*vdd} {t3+tedge} {la3*vdd})
vlb plbs 0 pwl(0 {lb*vdd} {t1} {lb*vdd} {t1+tedge} {lb1*vdd} {t2} {lb1*vdd} {t2+tedge} {lb2*vdd} {t3} {lb2*vdd} {t3+tedge} {lb3*vdd})
vaa paas 0 pwl(0 {aa*vdd} {t1} {aa*vdd} {t1+tedge} {aa1*vdd} {t2} {aa1*vdd} {t2+tedge} {aa2*vdd} {t3} {aa2*vdd} {t3+tedge} {aa3*vdd})
vab pabs 0 pwl(0 {ab*vdd} {t1} {ab*vdd} {t1+tedge} {ab1*vdd} {t2} {ab1*vdd} {t2+tedge} {ab2*vdd} {t3} {ab2*vdd} {t3+tedge} {ab3*vdd})
ven ens 0 pwl(0 {en0*vdd} {ten} {en0*vdd} {ten+tedge} {vdd})
rf0 f0s f0 100
rf1 f1s f1 100
rf2 f2s f2 100
rf3 f3s f3 100
rf4 f4s f4 100
rf5 f5s f5 100
rf6 f6s f6 100
rf7 f7s f7 100
rla plas pla 100
rlb plbs plb 100
raa paas paa 100
rab pabs pab 100
ren ens en 100

.option method=trap
.option klu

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

save v(outp) v(outn) v(xfine.vbias) v(xprop.vbias) i(vsfp) i(vsfn) i(vspp) i(vspn) v(xfine.ctrl0) v(xfine.xb0_0.gp) v(xfine.xb0_0.gn) v(xfine.ctrl7) v(xfine.xb7_0.gp) v(xfine.xb7_0.gn) v(xprop.ctrla) v(xprop.xla.gp) v(xprop.xla.gn) v(xprop.ctrlaa) v(xprop.xaa0.gp) v(xprop.xaa0.gn)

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

* BIAS CURRENT
* Each bank's own supply current at the operating point, codes at mid.
alterparam iref=180u
alterparam en0=0
reset
op
let current = i(vsupf)*1e6
set standby_fine = $&current
let current = i(vsupp)*1e6
set standby_prop = $&current
destroy all
alterparam en0=1
reset
op
let current = i(vsupf)*1e6
set on_fine = $&current
let current = i(vsupp)*1e6
set on_prop = $&current
destroy all

* SETTLING
* One run at the nominal amplitude. The banks leave standby at ten, then the fine
* code steps 127, 128, 0, 255 and the proportional lines (la lb aa ab) 1010,
* 1111, 0000, 1111. The tank ripple on vbias is taken out with a one-period
* running mean before the 1 mV test against the mean of each window's last 3 ns.
let events = vector(5)
let events[0] = 5n
let events[1] = 35n
let events[2] = 75n
let events[3] = 115n
let events[4] = 155n
let tev = events[0]
alterparam ten=$&tev
let tev = events[1]
alterparam t1=$&tev
let tev = events[2]
alterparam t2=$&tev
let tev = events[3]
alterparam t3=$&tev
alterparam fine=127
alterparam la=1
alterparam lb=0
alterparam aa=1
alterparam ab=0
alterparam en0=0
alterparam iref=180u
reset
let tstop = events[4]
tran 5p $&tstop 0 5p

let vd = v(outp) - v(outn)
meas tran tfirst when vd=0 rise=20 td=10n
meas tran tlast when vd=0 rise=60 td=10n
let period = (tlast - tfirst)/40
let stress_toggle = 0
let late = (time ge events[0])
let stress_toggle = max(stress_toggle, vecmax(abs(v(xfine.xb0_0.gp) - v(xfine.ctrl0))*late))
let stress_toggle = max(stress_toggle, vecmax(abs(v(xfine.xb0_0.gn) - v(xfine.ctrl0))*late))
let stress_toggle = max(stress_toggle, vecmax(abs(v(xfine.xb7_0.gp) - v(xfine.ctrl7))*late))
let stress_toggle = max(stress_toggle, vecmax(abs(v(xfine.xb7_0.gn) - v(xfine.ctrl7))*late))
let stress_toggle = max(stress_toggle, vecmax(abs(v(xprop.xla.gp) - v(xprop.ctrla))*late))
let stress_toggle = max(stress_toggle, vecmax(abs(v(xprop.xla.gn) - v(xprop.ctrla))*late))
let stress_toggle = max(stress_toggle, vecmax(abs(v(xprop.xaa0.gp) - v(xprop.ctrlaa))*late))
let stress_toggle = max(stress_toggle, vecmax(abs(v(xprop.xaa0.gn) - v(xprop.ctrlaa))*late))
let gate_max = 0
let gate_max = max(gate_max, vecmax(v(xfine.xb0_0.gp)*late))
let gate_max = max(gate_max, vecmax(v(xfine.xb7_0.gp)*late))
let gate_max = max(gate_max, vecmax(v(xprop.xla.gp)*late))
let gate_max = max(gate_max, vecmax(v(xprop.xaa0.gp)*late))
set period = $&period
let swing = vecmax(vd*(time ge events[3]))/2
set swing = $&swing
set stress_toggle = $&stress_toggle
set gate_max = $&gate_max

linearize v(xfine.vbias) v(xprop.vbias)
let step = time[1] - time[0]
let span = floor($period/step + 0.5)
let points = length(time)
let fine_area = integ(v(xfine.vbias))
let prop_area = integ(v(xprop.vbias))
let fine_mean = (fine_area[span,points-1] - fine_area[0,points-1-span])/(span*step)
let prop_mean = (prop_area[span,points-1] - prop_area[0,points-1-span])/(span*step)
let centre = time[0,points-1-span] + span*step/2
let unsettled = 0
if $period lt 150p or $period gt 260p
  let unsettled = unsettled + 1
end
let settle_fine = vector(4)
let settle_prop = vector(4)
let kick_fine = vector(4)
let kick_prop = vector(4)
let vbias_fine = 0
let vbias_prop = 0
let event = 0
while event < 4
  let tbegin = events[event]
  let tend = events[event + 1]
  let ending = (centre ge tend - 3n) * (centre le tend)
  let inside = (centre gt tbegin) * (centre lt tend)
  let final = mean(fine_mean*ending)/mean(ending)
  let error = abs(fine_mean - final)*inside
  let kick_fine[event] = vecmax(error)
  let settle_fine[event] = max(0, vecmax((error gt 1m)*centre) - tbegin)
  if settle_fine[event] gt tend - tbegin - 3.5n
    let unsettled = unsettled + 1
  end
  let vbias_fine = final
  let final = mean(prop_mean*ending)/mean(ending)
  let error = abs(prop_mean - final)*inside
  let kick_prop[event] = vecmax(error)
  let settle_prop[event] = max(0, vecmax((error gt 1m)*centre) - tbegin)
  if settle_prop[event] gt tend - tbegin - 3.5n
    let unsettled = unsettled + 1
  end
  let vbias_prop = final
  let event = event + 1
end

let fine_enable_settle_ns = settle_fine[0]*1e9
let fine_127_128_settle_ns = settle_fine[1]*1e9
let fine_128_0_settle_ns = settle_fine[2]*1e9
let fine_0_255_settle_ns = settle_fine[3]*1e9
let fine_kick_mv = vecmax(kick_fine)*1e3
let prop_enable_settle_ns = settle_prop[0]*1e9
let prop_1010_1111_settle_ns = settle_prop[1]*1e9
let prop_1111_0000_settle_ns = settle_prop[2]*1e9
let prop_0000_1111_settle_ns = settle_prop[3]*1e9
let prop_kick_mv = vecmax(kick_prop)*1e3
let thin_oxide_toggle_v = $stress_toggle
let gate_toggle_max_v = $gate_max
let settle_failures = unsettled
echo standby_fine_ua = $standby_fine
echo standby_prop_ua = $standby_prop
echo on_fine_ua = $on_fine
echo on_prop_ua = $on_prop
echo vbias_fine_v = $&vbias_fine
echo vbias_prop_v = $&vbias_prop
echo fine_enable_settle_ns = $&fine_enable_settle_ns
echo fine_127_128_settle_ns = $&fine_127_128_settle_ns
echo fine_128_0_settle_ns = $&fine_128_0_settle_ns
echo fine_0_255_settle_ns = $&fine_0_255_settle_ns
echo fine_kick_mv = $&fine_kick_mv
echo prop_enable_settle_ns = $&prop_enable_settle_ns
echo prop_1010_1111_settle_ns = $&prop_1010_1111_settle_ns
echo prop_1111_0000_settle_ns = $&prop_1111_0000_settle_ns
echo prop_0000_1111_settle_ns = $&prop_0000_1111_settle_ns
echo prop_kick_mv = $&prop_kick_mv
echo amp_settle_v = $swing
echo thin_oxide_toggle_v = $&thin_oxide_toggle_v
echo gate_toggle_max_v = $&gate_toggle_max_v
echo settle_failures = $&settle_failures
.endc

.end
