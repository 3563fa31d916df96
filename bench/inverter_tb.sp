Lone kit inverter: rail crossings of its own edges on vdd and on a rail 0.1 V below

.include corner.inc

.option method=trap
.param fclk=2.4e9 drop=0.1

* SUPPLIES
vvdd vdd 0 {vdd}
vrail rail 0 {vdd-drop}

* CLOCK, 100 OHM SOURCE
vclk clk_vdd 0 pulse(0 {vdd} 0.2n 30p 30p {0.5/fclk-30p} {1/fclk})
vclkr clk_rail 0 pulse(0 {vdd-drop} 0.2n 30p 30p {0.5/fclk-30p} {1/fclk})
rclk clk_vdd in_vdd 100
rclkr clk_rail in_rail 100

* FAN-OUT OF FOUR AND 2 FF, ON VDD
xa1 a1 in_vdd vdd 0 sg13g2_inv_1
xa2 in_a a1 vdd 0 sg13g2_inv_1
xadut out_a in_a vdd 0 sg13g2_inv_1
xal1 al1 out_a vdd 0 sg13g2_inv_1
xal2 al2 out_a vdd 0 sg13g2_inv_1
xal3 al3 out_a vdd 0 sg13g2_inv_1
xal4 al4 out_a vdd 0 sg13g2_inv_1
xaw out_a 0 cparasitic c=2f

* FAN-OUT OF ONE, ON VDD
xb1 b1 in_vdd vdd 0 sg13g2_inv_1
xb2 in_b b1 vdd 0 sg13g2_inv_1
xbdut out_b in_b vdd 0 sg13g2_inv_1
xbl1 bl1 out_b vdd 0 sg13g2_inv_1

* FAN-OUT OF FOUR AND 2 FF, ON THE RAIL
xc1 c1 in_rail rail 0 sg13g2_inv_1
xc2 in_c c1 rail 0 sg13g2_inv_1
xcdut out_c in_c rail 0 sg13g2_inv_1
xcl1 cl1 out_c rail 0 sg13g2_inv_1
xcl2 cl2 out_c rail 0 sg13g2_inv_1
xcl3 cl3 out_c rail 0 sg13g2_inv_1
xcl4 cl4 out_c rail 0 sg13g2_inv_1
xcw out_c 0 cparasitic c=2f

* FAN-OUT OF ONE, ON THE RAIL
xd1 d1 in_rail rail 0 sg13g2_inv_1
xd2 in_d d1 rail 0 sg13g2_inv_1
xddut out_d in_d rail 0 sg13g2_inv_1
xdl1 dl1 out_d rail 0 sg13g2_inv_1

.control
set num_threads=1
option klu
save in_a out_a in_b out_b in_c out_c in_d out_d vdd rail
tran 2p 4.4n 0 2p
let vdd_v = v(vdd)[0]
let rail_v = v(rail)[0]
echo "vdd_v = $&vdd_v"
echo "rail_v = $&rail_v"

* the inverter's NMOS sees input, output and ground; its PMOS input, output and its supply
set tags = ( fo4 fo1 fo4_rail fo1_rail )
set supplies = ( vdd vdd rail rail )
let k = 1
foreach case a b c d
  set tag = $tags[$&k]
  set supply = $supplies[$&k]
  let o = v(out_$case)
  let i = v(in_$case)
  let s = v($supply)
  let hi = (o + i + abs(o - i))/2
  let lo = (o + i - abs(o - i))/2
  let nspread = (hi + abs(hi))/2 - (lo - abs(lo))/2
  let pspread = (hi + s + abs(hi - s))/2 - (lo + s - abs(lo - s))/2
  meas tran out_max max o from=1n to=4.4n > /dev/null
  meas tran out_min min o from=1n to=4.4n > /dev/null
  meas tran n_max max nspread from=1n to=4.4n > /dev/null
  meas tran p_max max pspread from=1n to=4.4n > /dev/null
  echo "out_max_v_$tag = $&out_max"
  echo "out_min_v_$tag = $&out_min"
  echo "nmos_max_v_$tag = $&n_max"
  echo "pmos_max_v_$tag = $&p_max"
  let k = k + 1
end
.endc

.end
