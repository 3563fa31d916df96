Wake testbench: bias, oscillator core, coil and coarse bank from standby to on

.include corner.inc
.include spice/models/coil_pi.sp
.include spice/bias.sp
.include spice/vco_core.sp
.include spice/coarse_bank.sp

.param coarse=25 tail=2 twake=5n
.param nth={floor(coarse/4)} bit1={floor(coarse/2)-2*floor(coarse/4)} bit0={coarse-2*floor(coarse/2)}
.param t0={tail-2*floor(tail/2)} t1={floor(tail/2)-2*floor(tail/4)} t2={floor(tail/4)-2*floor(tail/8)} t3={floor(tail/8)}

* SUPPLIES
* Each block has a supply source of its own, so the standby draw is read branch by branch.
vsupply vdd 0 {vdd}
vbiassup vdd vddbias 0
vcoresup vdd vddcore 0
vbanksup vdd vddbank 0
vtap vdd ct 0
iref vddbias iref 20u

* WAKE CONTROLS
* Two kit inverters in each line give the edges the logic would give.
vwake wake 0 pulse(0 {vdd} {twake} 50p 50p 1 2)
xwen1 wakeb wake vdd 0 sg13g2_inv_1
xwen2 en wakeb vdd 0 sg13g2_inv_1
xwtail1 wakebt wake vdd 0 sg13g2_inv_1
xwtail2 tail_en wakebt vdd 0 sg13g2_inv_1
xwen en 0 cparasitic c=5f
xwtail tail_en 0 cparasitic c=5f

* BIAS
xbias iref en en ib_vco ib_div ib_c2c ib_buf ib_amp vpin vddbias 0 bias
xmdiv ib_div ib_div 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 $ input diode of cml_div2
xmc2c ib_c2c ib_c2c 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 $ input diode of cml_to_cmos
xmbuf ib_buf ib_buf 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 $ input diode of cml_buf
xmamp ib_amp ib_amp 0 0 sg13_lv_nmos w=2u l=1u ng=1 $ amplitude detector input

* TANK
xcoil outp outn ct coil_pi
xcore outp outn ib_vco tail0 tail1 tail2 tail3 tail_en vddcore 0 vco_core
xbank outp outn th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 b0 b1 vpin en vddbank 0 coarse_bank
xwtp outp 0 cparasitic c=15f
xwtn outn 0 cparasitic c=15f
xwpin vpin 0 cparasitic c=5f

* KICK
* The tank restarts from rest, so a small kick at the wake edge sets a repeatable start.
ikick outp outn pulse(0 1m {twake + 0.3n} 20p 20p 100p 1)

* CODES
vtail0 tail0 0 {t0*vdd}
vtail1 tail1 0 {t1*vdd}
vtail2 tail2 0 {t2*vdd}
vtail3 tail3 0 {t3*vdd}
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
.option klu

.control
set tstop = 150n
save i(vtap) v(vpin) i(vbiassup) i(vcoresup) i(vbanksup) i(vsupply) v(outp) v(outn)

* STANDBY DRAW
op
let ibias = i(vbiassup) * 1e6
let icore = i(vcoresup) * 1e6
let ibank = i(vbanksup) * 1e6
let itotal = -i(vsupply) * 1e6
echo "standby_bias_ua = $&ibias"
echo "standby_core_ua = $&icore"
echo "standby_bank_ua = $&ibank"
echo "standby_total_ua = $&itotal"

* WAKE
tran 4.2p $tstop 0 4.2p
let hi = 0
let lo = 0
let itap = 0
let pinend = 0
meas tran itap avg i(vtap) from=130n to=$tstop
meas tran hi max v(outp) from=140n to=$tstop
meas tran lo min v(outp) from=140n to=$tstop
meas tran pinend avg v(vpin) from=130n to=$tstop
let amp = (hi - lo) / 2

* The tail current is averaged over windows of five oscillator cycles, so the
* tank's own current does not count. Times are from the wake edge.
let ta = 0
let tb = 0
let vd = v(outp) - v(outn)
meas tran ta when vd=0 td=130n rise=1
meas tran tb when vd=0 td=130n rise=51
let window = (tb - ta) / 10
let t = 5n
let tlast = 0
let pinlast = 0
let pinpeak = 0
while t < $tstop - window
  let tend = t + window
  let iwin = 0
  let pinwin = 0
  meas tran iwin avg i(vtap) from=$&t to=$&tend
  meas tran pinwin avg v(vpin) from=$&t to=$&tend
  if abs(iwin - itap) > 0.01 * abs(itap)
    let tlast = tend
  end
  if abs(pinwin - pinend) > 0.5m
    let pinlast = tend
  end
  if abs(pinwin - pinend) > pinpeak
    let pinpeak = abs(pinwin - pinend)
  end
  let t = tend
end
let settle = (tlast - 5n) * 1e9
let pinsettle = (pinlast - 5n) * 1e9
let pinpeak = pinpeak * 1e3
let itail = itap * 1e3
if tlast > $tstop - 10n
  echo "Error: tail current not settled"
end
if amp < 0.05
  echo "Error: no oscillation after wake"
end
echo "wake_itail_ma = $&itail"
echo "wake_amp_v = $&amp"
echo "wake_vpin_v = $&pinend"
echo "wake_settle_ns = $&settle"
echo "wake_vpin_peak_mv = $&pinpeak"
echo "wake_vpin_settle_ns = $&pinsettle"

* STANDBY DRAW AT THE TEMPERATURE ENDS
* The always-on limit holds over temperature, so the bias's draw is also read at
* -40 and 125 C. These run last, because the wake must run at the corner's own temperature.
option temp=-40
op
let ibiascold = i(vbiassup) * 1e6
echo "standby_bias_cold_ua = $&ibiascold"
option temp=125
op
let ibiashot = i(vbiassup) * 1e6
echo "standby_bias_hot_ua = $&ibiashot"
.endc
.end
