* bbpd testbench: timing offset, resolution, retiming delay and supply current

.include corner.inc
.include spice/bbpd.sp

.option method=trap
.param period=6.6667n slew=40p first=1n
.param second={first+period}
.param dpre=-20p dtest=0
.param d3=10p d4=-10p d5=10p d6=-10p
.param edge={slew/2}

* SUPPLIES
Vsup vdd 0 {vdd}
Vaux vaux 0 {vdd}

* REFERENCE AND DIVIDER DRIVERS
* Each source is inverted by a kit inverter, so both pins see a real edge
* from the same driver and the same load.
Vref refsrc 0 pwl(
+ 0 {vdd}
+ {first-edge} {vdd} {first+edge} 0 {first+period/2-edge} 0 {first+period/2+edge} {vdd}
+ {second-edge} {vdd} {second+edge} 0 {second+period/2-edge} 0 {second+period/2+edge} {vdd}
+ {first+2*period-edge} {vdd} {first+2*period+edge} 0 {first+2.5*period-edge} 0 {first+2.5*period+edge} {vdd}
+ {first+3*period-edge} {vdd} {first+3*period+edge} 0 {first+3.5*period-edge} 0 {first+3.5*period+edge} {vdd}
+ {first+4*period-edge} {vdd} {first+4*period+edge} 0 {first+4.5*period-edge} 0 {first+4.5*period+edge} {vdd}
+ {first+5*period-edge} {vdd} {first+5*period+edge} 0 {first+5.5*period-edge} 0 {first+5.5*period+edge} {vdd})
Vdiv divsrc 0 pwl(
+ 0 {vdd}
+ {first+dpre-edge} {vdd} {first+dpre+edge} 0 {first+dpre+period/2-edge} 0 {first+dpre+period/2+edge} {vdd}
+ {second+dtest-edge} {vdd} {second+dtest+edge} 0 {second+dtest+period/2-edge} 0 {second+dtest+period/2+edge} {vdd}
+ {first+2*period+d3-edge} {vdd} {first+2*period+d3+edge} 0 {first+2.5*period+d3-edge} 0 {first+2.5*period+d3+edge} {vdd}
+ {first+3*period+d4-edge} {vdd} {first+3*period+d4+edge} 0 {first+3.5*period+d4-edge} 0 {first+3.5*period+d4+edge} {vdd}
+ {first+4*period+d5-edge} {vdd} {first+4*period+d5+edge} 0 {first+4.5*period+d5-edge} 0 {first+4.5*period+d5+edge} {vdd}
+ {first+5*period+d6-edge} {vdd} {first+5*period+d6+edge} 0 {first+5.5*period+d6-edge} 0 {first+5.5*period+d6+edge} {vdd})
XDRVR ref refsrc vaux 0 sg13g2_inv_1
XDRVD div divsrc vaux 0 sg13g2_inv_1

* GEAR SELECTS
Vlow sel_low 0 {vdd}
Vacq sel_acq 0 0

* DEVICE UNDER TEST
XDUT ref div sel_low sel_acq up pla plb paa pab vdd 0 bbpd

* LOADS
* Each gear line drives one varactor-unit inverter and the decision drives
* a logic input over a short wire.
XLLA pla_b pla vaux 0 sg13g2_inv_1
XLLB plb_b plb vaux 0 sg13g2_inv_1
XLAA paa_b paa vaux 0 sg13g2_inv_1
XLAB pab_b pab vaux 0 sg13g2_inv_1
XLUP up_b up vaux 0 sg13g2_inv_1
XCWU up 0 cparasitic c=10f
XCWL1 pla 0 cparasitic c=5f
XCWL2 plb 0 cparasitic c=5f
XCWL3 paa 0 cparasitic c=5f
XCWL4 pab 0 cparasitic c=5f

.control
let failures = 0
let supply = @vsup[dc]
let vmid = 0.5 * supply

* FLIP POINT BY BISECTION
* Cycle one presets the opposite decision and cycle two is judged, so
* memory in the sense amplifier shows up as a shift of the flip point.
* Every measure is copied to the constant plot and the run is dropped.
let flips = 0 * vector(2)
let brackets = 0 * vector(2)
let side = 0
while side < 2
  if side = 0
    alterparam dpre = -20p
  else
    alterparam dpre = 20p
  end
  let lo = -10e-12
  let hi = 10e-12
  let k = 0
  while k < 8
    let mid = (lo + hi) / 2
    alterparam dtest = $&mid
    reset
    tran 1p 11n 0 1p
    let upv = -1
    meas tran upv find v(up) at=10.5n
    set run = $curplot
    setplot const
    let upc = {$run}.upv
    destroy $run
    if upc < 0
      let failures = failures + 1
    end
    if upc > vmid
      let hi = mid
    else
      let lo = mid
    end
    let k = k + 1
  end
  let flips[side] = (lo + hi) / 2
  let brackets[side] = hi - lo
  let side = side + 1
end
let offset = 1e12 * mean(flips)
let hysteresis = 1e12 * (flips[1] - flips[0])
let bracket = 1e12 * vecmax(brackets)

* DECISIONS AT FIXED DELAYS
let delays = 0 * vector(6)
let delays[0] = 10e-12
let delays[1] = 2e-12
let delays[2] = 0.5e-12
let delays[3] = -0.5e-12
let delays[4] = -2e-12
let delays[5] = -10e-12
let right = 0 * vector(6)
let settle = 0 * vector(6)
let resolve = 0 * vector(6)
let retime = 0 * vector(6)
let j = 0
while j < 6
  let dj = delays[j]
  let pre = -20e-12
  if dj < 0
    let pre = 20e-12
  end
  alterparam dpre = $&pre
  alterparam dtest = $&dj
  reset
  tran 1p 11n 0 1p
  let upv = -1
  let upold = -1
  let tref = -1
  let tup = -1
  let tdec = -1
  let tret = -1
  meas tran upold find v(up) at=7n
  meas tran upv find v(up) at=10.5n
  meas tran tref when v(ref)=$&vmid rise=2
  meas tran tup when v(up)=$&vmid cross=last
  meas tran tdec when v(xdut.decision)=$&vmid cross=last
  meas tran tret when v(xdut.retime)=$&vmid rise=2
  set run = $curplot
  setplot const
  let upv = {$run}.upv
  let upold = {$run}.upold
  let tref = {$run}.tref
  let tup = {$run}.tup
  let tdec = {$run}.tdec
  let tret = {$run}.tret
  destroy $run
  if upv < 0 | upold < 0 | tref < 0 | tup < 0 | tdec < 0 | tret < 0
    let failures = failures + 1
  end
  if dj > 0
    if upold < vmid & upv > vmid
      let right[j] = 1
    end
  else
    if upold > vmid & upv < vmid
      let right[j] = 1
    end
  end
  let settle[j] = 1e12 * (tup - tref)
  let resolve[j] = 1e12 * (tdec - tref)
  let retime[j] = 1e12 * (tret - tref)
  let j = j + 1
end
let margin = retime - resolve
let rightsum = mean(right) * length(right)

* SUPPLY CURRENT WITH A TOGGLING DECISION
alterparam dpre = 10p
alterparam dtest = -10p
alterparam d3 = 10p
alterparam d4 = -10p
alterparam d5 = 10p
alterparam d6 = -10p
reset
tran 1p 41n 0 1p
let iavg = 1
let pa = -1
let pb = -1
let pc = -1
let pd = -1
meas tran iavg avg i(vsup) from=7.6667n to=40.9999n
meas tran pa max v(xdut.early_n) from=1n to=41n
meas tran pb max v(xdut.late_n) from=1n to=41n
meas tran pc max v(xdut.nodea) from=1n to=41n
meas tran pd max v(xdut.nodeb) from=1n to=41n
let ucycle = 0 * vector(6)
let c = 0
while c < 6
  let tc = 4e-9 + c * 6.6667e-9
  let uc = -1
  meas tran uc find v(up) at=$&tc
  let ucycle[c] = uc
  let c = c + 1
end
set run = $curplot
setplot const
let iavg = {$run}.iavg
let peaks = 0 * vector(4)
let peaks[0] = {$run}.pa
let peaks[1] = {$run}.pb
let peaks[2] = {$run}.pc
let peaks[3] = {$run}.pd
let ucycle = {$run}.ucycle
destroy $run
let peak = vecmax(peaks)
if iavg > 0 | vecmin(peaks) < 0 | vecmin(ucycle) < -0.5
  let failures = failures + 1
end
let toggles = 0
let c = 0
while c < 6
  if c = 1 | c = 3 | c = 5
    if ucycle[c] < vmid
      let toggles = toggles + 1
    end
  else
    if ucycle[c] > vmid
      let toggles = toggles + 1
    end
  end
  let c = c + 1
end
let current = -1e6 * iavg
let power = -1e3 * iavg * supply

* RESULTS
let right0 = right[0]
let right1 = right[1]
let right2 = right[2]
let right3 = right[3]
let right4 = right[4]
let right5 = right[5]
let settlemax = vecmax(settle)
let resolvemax = vecmax(resolve)
let marginmin = vecmin(margin)
echo "offset_ps = $&offset"
echo "hysteresis_ps = $&hysteresis"
echo "bracket_ps = $&bracket"
echo "right_plus10ps = $&right0"
echo "right_plus2ps = $&right1"
echo "right_plus0p5ps = $&right2"
echo "right_minus0p5ps = $&right3"
echo "right_minus2ps = $&right4"
echo "right_minus10ps = $&right5"
echo "decisions_right = $&rightsum"
echo "up_settle_ps = $&settlemax"
echo "sense_resolve_ps = $&resolvemax"
echo "retime_margin_ps = $&marginmin"
echo "toggles_right = $&toggles"
echo "supply_current_ua = $&current"
echo "power_mw = $&power"
echo "sense_peak_v = $&peak"
echo "measure_failures = $&failures"
.endc

.end
