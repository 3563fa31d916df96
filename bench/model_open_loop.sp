Open-loop timing check of the phase-domain oscillator model vco_div32

* Needs vco_div32.osdi in the working folder (openvaf model/vco_div32.va -o vco_div32.osdi)

* TABLE AND CODES
.param vdd = 1.2
.param f_base = 4.75e9
.param kf0 = 0.151e6 kf1 = 0.298e6 kf2 = 0.603e6 kf3 = 1.19e6
.param kf4 = 2.41e6 kf5 = 4.79e6 kf6 = 9.62e6 kf7 = 19.1e6
.param k_pla = 0.124e6 k_plb = 0.126e6 k_paa = 3.9e6 k_pab = 4.1e6
.param x_f0 = 1 x_f1 = 0 x_f2 = 1 x_f3 = 0 x_f4 = 1 x_f5 = 1 x_f6 = 0 x_f7 = 1
* x_pla stays 0 because nstep starts from pla low
.param x_pla = 0 x_plb = 1 x_paa = 1 x_pab = 0
.param ph0_ref = 0.75 ph0_step = 0.25
.param t_step = 1.5u t_ramp = 30p t_stop = 2.2u
.param cycles = 320 step_cycles = 20 t_edge = 40p

.param f_fine = {kf0*x_f0 + kf1*x_f1 + kf2*x_f2 + kf3*x_f3 + kf4*x_f4 + kf5*x_f5 + kf6*x_f6 + kf7*x_f7}
.param f_prop = {k_pla*x_pla + k_plb*x_plb + k_paa*x_paa + k_pab*x_pab}
.csparam vdd = {vdd}
.csparam fdiv_formula = {(f_base + f_fine + f_prop)/32}
.csparam fdiv_shift = {k_pla/32}
.csparam t_step = {t_step}
.csparam t_mid = {t_step + t_ramp/2}
.csparam t_settled = {t_step + t_ramp}
.csparam t_stop = {t_stop}
.csparam ph0_ref = {ph0_ref}
.csparam ph0_step = {ph0_step}
.csparam cycles = {cycles}
.csparam step_cycles = {step_cycles}

* SOURCES
Vvdd vdd 0 {vdd}
Vf0 f0 0 {x_f0*vdd}
Vf1 f1 0 {x_f1*vdd}
Vf2 f2 0 {x_f2*vdd}
Vf3 f3 0 {x_f3*vdd}
Vf4 f4 0 {x_f4*vdd}
Vf5 f5 0 {x_f5*vdd}
Vf6 f6 0 {x_f6*vdd}
Vf7 f7 0 {x_f7*vdd}
Vpla pla 0 {x_pla*vdd}
Vplb plb 0 {x_plb*vdd}
Vpaa paa 0 {x_paa*vdd}
Vpab pab 0 {x_pab*vdd}
Vstep pla_step 0 PULSE(0 {vdd} {t_step} {t_ramp} {t_ramp} 1 2)

* MODEL UNDER TEST
* nref holds the codes, nstep sees pla rise from 0 to vdd at t_step
Nref f0 f1 f2 f3 f4 f5 f6 f7 pla plb paa pab div_ref vdd 0 vco_tt ph0={ph0_ref}
Nstep f0 f1 f2 f3 f4 f5 f6 f7 pla_step plb paa pab div_step vdd 0 vco_tt ph0={ph0_step}
.model vco_tt vco_div32 f_base={f_base}
+ kf0={kf0} kf1={kf1} kf2={kf2} kf3={kf3} kf4={kf4} kf5={kf5} kf6={kf6} kf7={kf7}
+ k_pla={k_pla} k_plb={k_plb} k_paa={k_paa} k_pab={k_pab} t_edge={t_edge}

.option method=trap

.control
pre_osdi vco_div32.osdi
set numdgt=12
save v(nref#ph) v(nstep#ph) v(div_ref)

* meas rounds its result to about 1 ps, so crossings are interpolated here
* from the raw vectors. The phase is piecewise linear, which makes linear
* interpolation exact.

* tmax at 1/50 and 1/200 of the 150 MHz divided period, and at 1/50 of the LO period
set names = ( t50 t200 lo50 )
set steps = ( 133.333333333p 33.3333333333p 4.16666666667p )

foreach run 1 2 3
  set name = $names[$run]
  tran 1n $&t_stop 0 $steps[$run]
  let points = length(time)
  let missed = 0

* DIVIDED PHASE OF NREF
  let phase = v(nref#ph) + ph0_ref
  let k = 1
  let first = 0
  let previous = 0
  let shortest = 1
  let longest = 0
  while k <= cycles
    let i = floor(mean(phase lt k)*points + 0.5) - 1
    if (i < 0) | (i >= points - 1)
      let missed = missed + 1
      let tk = 0
    else
      let tk = time[i] + (k - phase[i])*(time[i+1] - time[i])/(phase[i+1] - phase[i])
    end
    if k = 1
      let first = tk
    else
      let shortest = min(shortest, tk - previous)
      let longest = max(longest, tk - previous)
    end
    let previous = tk
    let k = k + 1
  end
  let fdiv_hz_$name = (cycles - 1)/(previous - first)
  let fdiv_error_ppm_$name = 1e6*(fdiv_hz_$name/fdiv_formula - 1)
  let period_spread_ps_$name = 1e12*(longest - shortest)

* PHASE STEP ON NSTEP
  let phase = v(nstep#ph) + ph0_step
  let k = 1 + floor(ph0_step + fdiv_formula*t_settled)
  let last = k + step_cycles - 1
  let worst = 0
  let shift = 0
  while k <= last
    let i = floor(mean(phase lt k)*points + 0.5) - 1
    if (i < 0) | (i >= points - 1)
      let missed = missed + 1
      let tk = 0
    else
      let tk = time[i] + (k - phase[i])*(time[i+1] - time[i])/(phase[i+1] - phase[i])
    end
    let predicted = (k - ph0_step + fdiv_shift*t_mid)/(fdiv_formula + fdiv_shift)
    let worst = max(worst, abs(tk - predicted))
    let shift = (k - ph0_step)/fdiv_formula - tk
    let k = k + 1
  end
  let step_error_ps_$name = 1e12*worst
  let step_shift_ps_$name = 1e12*shift
  let cycles_$name = cycles
  let crossings_missed_$name = missed
  print fdiv_hz_$name fdiv_error_ppm_$name period_spread_ps_$name cycles_$name
  print step_error_ps_$name step_shift_ps_$name crossings_missed_$name
end

* DIV OUTPUT EDGES AT THE LO STEP
* Each rising edge is searched within a quarter cycle of its integer phase,
* where the output is monotonic.
let wave = v(div_ref)
let level = vdd/2
let missed = 0
let k = 1
let first = 0
let previous = 0
let shortest = 1
let longest = 0
while k <= cycles
  let start = (k - ph0_ref - 0.25)/fdiv_formula
  let stop = (k - ph0_ref + 0.25)/fdiv_formula
  let before = floor(mean(time lt start)*points + 0.5)
  let below = floor(mean((time ge start)*(time lt stop)*(wave lt level))*points + 0.5)
  let i = before + below - 1
  if (below < 1) | (i >= points - 1)
    let missed = missed + 1
    let tk = 0
  else
    let tk = time[i] + (level - wave[i])*(time[i+1] - time[i])/(wave[i+1] - wave[i])
  end
  if k = 1
    let first = tk
  else
    let shortest = min(shortest, tk - previous)
    let longest = max(longest, tk - previous)
  end
  let previous = tk
  let k = k + 1
end
let low = -1
let high = -1
let rise = -1
meas tran low min v(div_ref) from=$&first
meas tran high max v(div_ref) from=$&first
meas tran rise trig v(div_ref) val=0.12 rise=2 targ v(div_ref) val=1.08 rise=2
if low < 0
  let missed = missed + 1
end
if high < 0
  let missed = missed + 1
end
if rise < 0
  let missed = missed + 1
end
let div_fdiv_error_ppm_lo50 = 1e6*((cycles - 1)/(previous - first)/fdiv_formula - 1)
let div_period_spread_ps_lo50 = 1e12*(longest - shortest)
let div_low_v_lo50 = low
let div_high_v_lo50 = high
let div_rise_ps_lo50 = 1e12*rise
let div_crossings_missed_lo50 = missed
print div_fdiv_error_ppm_lo50 div_period_spread_ps_lo50 div_rise_ps_lo50
print div_low_v_lo50 div_high_v_lo50 div_crossings_missed_lo50
.endc
.end
