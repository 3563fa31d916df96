Coarse bank restore testbench: tank with its real loads, coarse code 27 to 28

.include corner.inc
.include codes.inc
.include spice/models/coil_pi.sp
.include spice/bias.sp
.include spice/vco_core.sp
.include spice/coarse_bank.sp
.include spice/fine_bank.sp
.include spice/prop_bank.sp
.include spice/cml_div2.sp
.include spice/cml_to_cmos.sp
.include spice/clock_rail.sp
.include spice/cml_buf.sp

.param tstep=30n tedge=50p
.param t0={loop_tail-2*floor(loop_tail/2)} t1={floor(loop_tail/2)-2*floor(loop_tail/4)}
.param t2={floor(loop_tail/4)-2*floor(loop_tail/8)} t3={floor(loop_tail/8)}

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
vtap vdd ct 0
iref vdd iref 20u
ven en 0 {vdd}
xbias iref en en ib_vco ib_div ib_c2c ib_buf ib_amp vpin vdd 0 bias
xampload ib_amp ib_amp 0 0 sg13_lv_nmos w=2u l=1u ng=1 $ stands for the amplitude detector's input diode

* TANK
xcoil outp outn ct coil_pi
xcore outp outn ib_vco tail0 tail1 tail2 tail3 en vdd 0 vco_core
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

* STATIC CODES
* The corner's own tail code from the logic and fine code 128. Coarse code 27 is
* six thermometer cells with b1 and b0, and the operating point already holds
* every line.
vtail0 tail0 0 {t0*vdd}
vtail1 tail1 0 {t1*vdd}
vtail2 tail2 0 {t2*vdd}
vtail3 tail3 0 {t3*vdd}
vpla pla 0 {vdd}
vplb plb 0 0
vpaa paa 0 {vdd}
vpab pab 0 0
vf0 f0 0 0
vf1 f1 0 0
vf2 f2 0 0
vf3 f3 0 0
vf4 f4 0 0
vf5 f5 0 0
vf6 f6 0 0
vf7 f7 0 {vdd}
vth1 th1 0 {vdd}
vth2 th2 0 {vdd}
vth3 th3 0 {vdd}
vth4 th4 0 {vdd}
vth5 th5 0 {vdd}
vth6 th6 0 {vdd}
vth8 th8 0 0
vth9 th9 0 0
vth10 th10 0 0
vth11 th11 0 0
vth12 th12 0 0
vth13 th13 0 0
vth14 th14 0 0
vth15 th15 0 0

* STEPPED CODES
* Code 27 to 28 at tstep: b0 and b1 fall, th7 rises.
vb0 b0s 0 pwl(0 {vdd} {tstep} {vdd} {tstep+tedge} 0)
vb1 b1s 0 pwl(0 {vdd} {tstep} {vdd} {tstep+tedge} 0)
vth7 th7s 0 pwl(0 0 {tstep} 0 {tstep+tedge} {vdd})
xrb0 b0s b0 0 rppd w=0.5u l=1.8u $ about 1 kohm of source impedance
xrb1 b1s b1 0 rppd w=0.5u l=1.8u $ as xrb0
xrth7 th7s th7 0 rppd w=0.5u l=1.8u $ as xrb0

.option method=trap
.option reltol=1e-4
* KLU stops this deck at its first time step on node iref, as it does the tank
* testbench, so it runs with the default solver.

.save v(outp) v(outn)
+ v(xbank.xcellb0.a) v(xbank.xcellb0.b) v(xbank.xcellb1.a) v(xbank.xcellb1.b)
+ v(xbank.xcell7.a) v(xbank.xcell7.b) v(xbank.xcell8.a) v(xbank.xcell8.b)
+ v(xbank.rail) v(xbank.fol) v(xbank.sink) v(vpin)

.control
let tstop = 50n
let tstep = 30n
let window = 24
let tmax = 1 / (4.8e9 * 50)

* RUNS
* The same deck runs twice, first with the step held past the end, then with
* the step at tstep. The oscillator is still drifting slowly after start-up,
* so each frequency after the step is read against the reference run at the
* same crossing.
let late = 2 * tstop
alterparam tstep = $&late
reset
tran $&tmax $&tstop 0 $&tmax
let vd = v(outp) - v(outn)
let crossing = vector(floor(tstop * 6e9))
let count = 0
let k = 1
while k < length(vd)
  if vd[k - 1] < 0
    if vd[k] >= 0
      if time[k] > 1n
        let crossing[count] = time[k - 1] - vd[k - 1] * (time[k] - time[k - 1]) / (vd[k] - vd[k - 1])
        let count = count + 1
      end
    end
  end
  let k = k + 1
end
let reference = crossing
let reference_count = count

alterparam tstep = $&tstep
reset
tran $&tmax $&tstop 0 $&tmax
let vd = v(outp) - v(outn)
let crossing = vector(floor(tstop * 6e9))
let count = 0
let k = 1
while k < length(vd)
  if vd[k - 1] < 0
    if vd[k] >= 0
      if time[k] > 1n
        let crossing[count] = time[k - 1] - vd[k - 1] * (time[k] - time[k - 1]) / (vd[k] - vd[k - 1])
        let count = count + 1
      end
    end
  end
  let k = k + 1
end
let reference = tran1.reference
let reference_count = tran1.reference_count
let last = min(count, reference_count) - 1
if last < 100
  echo "Error: only $&last crossings"
end

* STEP RESPONSE
* Frequency over each run of 24 periods (about 5 ns), stamped at its middle.
* Shorter runs carry solver noise near the criterion (about 0.1 MHz rms over
* twelve periods, 0.04 MHz over 24). The reference run's frequencies after the
* step are replaced by a straight-line fit, so its noise does not add to the
* step run's. The settled step is the mean offset of the runs inside the last
* 10 ns, and the restore time is the last stamp more than 0.1 MHz from it. A
* step with no transient at all reads 2.5 ns, since a run that holds the code
* change is off by more than 0.1 MHz until its middle is half a run past it.
let f_step = vector(last + 1)
let f_ref = vector(last + 1)
let stamp = vector(last + 1)
let first = -1
let settle_from = -1
let before_check = 0
let before_last = 0
let k = 0
while k + window <= last
  let f_step[k] = window / (crossing[k + window] - crossing[k])
  let f_ref[k] = window / (reference[k + window] - reference[k])
  let stamp[k] = (crossing[k + window] + crossing[k]) / 2
  if crossing[k + window] < tstep
    let before_check = max(before_check, abs(f_step[k] - f_ref[k]))
    let before_last = k
  end
  if first < 0
    if crossing[k] > tstep - 5n
      let first = k
    end
  end
  if settle_from < 0
    if crossing[k] > tstop - 10n
      let settle_from = k
    end
  end
  let k = k + 1
end
let final = k - 1
if first < 0
  echo "Error: no window before the step"
end
if settle_from < 0
  echo "Error: no settling window"
end
if before_check > 1
  echo "Error: the two runs differ before the step by $&before_check Hz"
end

let after = before_last + 1
let x = stamp[after, final]
let y = f_ref[after, final]
let slope = mean((x - mean(x)) * (y - mean(y))) / mean((x - mean(x)) * (x - mean(x)))
let offset = (f_step - f_ref) / 1e6
let k = after
while k <= final
  let offset[k] = (f_step[k] - mean(y) - slope * (stamp[k] - mean(x))) / 1e6
  let k = k + 1
end
let settled = mean(offset[settle_from, final])
let restore = -1
let k = first
while k <= final
  if abs(offset[k] - settled) > 0.1
    let restore = stamp[k] - tstep
  end
  let k = k + 1
end
if restore < 0
  echo "Error: the step never moved the frequency by 0.1 MHz"
end
if restore > stamp[settle_from] - tstep
  echo "Error: not restored before the settling runs"
end

* OVERSHOOT
* Largest offset beyond the settled step, in the step's direction
let overshoot_mhz = 0
let k = first
while k <= final
  let overshoot_mhz = max(overshoot_mhz, (offset[k] - settled) * settled / abs(settled))
  let k = k + 1
end

let step_mhz = -settled
let restore_ns = restore * 1e9
print stamp offset > restore_offset.txt
wrdata restore_nodes.txt v(xbank.rail) v(xbank.fol) v(xbank.sink) v(vpin) v(xbank.xcellb0.a) v(xbank.xcell7.a) v(xbank.xcell8.a)

* START-UP DRIFT
* Drift of the reference run over the 5 ns before the step
let k = before_last
let drift_mhz = window / (reference[k + window] - reference[k])
let k = before_last - window
let drift_mhz = (drift_mhz - window / (reference[k + window] - reference[k])) / 1e6

* FLOATING NODES
* The three cells that switch, and th8 for the cells that stay off
let from = 0
let k = 0
while time[k] < tstep
  let k = k + 1
end
let from = k
let to = length(time) - 1
let lowest = 10
let highest = -10
foreach node xcellb0.a xcellb0.b xcellb1.a xcellb1.b xcell7.a xcell7.b xcell8.a xcell8.b
  let trace = v(xbank.$node)
  let lowest = min(lowest, vecmin(trace[from, to]))
  let highest = max(highest, vecmax(trace[from, to]))
end
if lowest > 9
  echo "Error: no floating node measured"
end

echo "step_mhz = $&step_mhz"
echo "restore_ns = $&restore_ns"
echo "overshoot_mhz = $&overshoot_mhz"
echo "reference_drift_mhz = $&drift_mhz"
echo "node_min_v = $&lowest"
echo "node_max_v = $&highest"
.endc
.end
