# clock_rail: the rail stepped at the dividers' release

The loop bench's count at slow read 0.157 MHz from the tank deck at the same codes (CI run of 21554c2, schematic), because the divider's delay was still creeping when the count started 3.5 periods after the release (design note "Transistor run drifted after the first TSPC stages moved onto the clock rail"). The cause is the rail itself. While the stages are held in reset they draw almost nothing, and at the release TSPC stages 1 to 3 start to draw their switching current through the rail's 250 Ω.

We ran the divider chain from a 4.8 GHz source with the reset released at 20 ns, en high throughout (a copy of the divider testbench with one run, schematic). The three stages draw 110 µA at slow, 113 µA at tt and 117 µA at fast once they run, so the charge per cycle barely moves with the corner.

| corner | rail before release | rail after | within 1 mV after release | first div32 edge against the settled ones |
|---|---|---|---|---|
| slow | 1.0236 V | 0.9935 V | 20.7 ns | 30 to 43 ps early |
| tt | 1.0290 V | 1.0035 V | 15.5 ns | 26 to 32 ps early |
| fast | 1.0364 V | 1.0148 V | 10.9 ns | 23 to 25 ps early |

Acquisition starts from the first divided edge after a wake, so a 30 to 43 ps error there also costs the relock.

## Fix

The rail now carries a dummy of the stages' running current while the dividers are held in reset. It is an rppd resistor of about 10 kΩ with two switches in series, one on the reset line (off once the stages run) and one on the rail's slowed enable (off in standby). A resistor follows the rail's level as the stages' C·V·f current does. The converter's own rail instance has its hold input tied low, since its load does not change at the release.

| corner | rail before release | rail after | within 1 mV after release | div32 edges after the first |
|---|---|---|---|---|
| slow | 0.9950 V | 0.9935 V | at once | within 3.6 ps of the first |
| tt | 1.0013 V | 1.0035 V | 7.4 ns | within 3.1 ps |
| fast | 1.0101 V | 1.0148 V | 7.4 ns | within 4.6 ps |

The remaining 2.8 ps alternation follows the div64 stage's state and was there before. The dummy draws about 80 µA only between wake and release, and nothing in lock or in standby. With 13 kΩ and 1 µm switches the dummy gave 54 to 72 µA and left a 9 mV step at slow, so the resistor was shortened and the switches widened.

## Loop bench at slow

With the dummy, the loop bench at slow (bench loop by hand on the working tree after 46348bb, schematic) counted 4.803480 GHz against 4.803595 GHz for the tank deck at the same codes with the count's halves, a deck agreement of 0.0042 MHz against 0.157 MHz in the CI run of 21554c2. The count's first and last periods differed by 0.008 MHz. It read no bad cycle, a correction of 0.1563 ps a cycle against 0.1468 for the model (6.4% apart) and a settling wander of 0.661 ps, and took 25.9 CPU-minutes. The count still starts 3.5 periods after the release, so the bench costs no more.

The divider testbench at slow (by hand on 78dfc19, schematic) divides by 32 and 64 in all ten cases with the dummy. In its wake case the rail comes within 5 mV of its running level 37.3 ns after wake, against 30 ns before. The rail's bleed and the dummy both follow the slowed enable, whose 8 ns time constant has not run out when the case releases the dividers 15 ns after wake. The logic releases them about 0.1 µs after wake.

## Count 1.5 periods after the release, not kept

With the rail steady through the release we tried starting the count 1.5 divider periods after it instead of 3.5, which would shorten each transistor deck by about 13 ns. The loop bench at fast (by hand, schematic) then read a deck agreement of 0.0474 MHz against 0.015 in the CI run of 21554c2, a correction of 0.1961 against 0.1819 ps a cycle for the model (7.8% apart, 0.7% in that CI run) and steps that started at 11.07 and −8.94 ps, both about 1 ps late. At fast the dummy draws about 20% more than the stages, so the rail rises 4.7 mV at the release and is within 1 mV only 7.4 ns later. The stages' delay moves about 1 ps a millivolt of rail, so the count must wait for the rail's last millivolt. The resistor dummy's spread over the corners (about 20%, from rppd and the switches) cannot be trimmed out, and the count starts 3.5 periods after the release again.

## A rail that settles within 10 ns

To start the count 1.5 periods after the release, the rail must be within about 0.2 mV of its running level 10 ns after it at every corner. We wrote a release testbench for this (`rail_release_tb.sp`, the divider chain with the rail, en high and the release at 20 ns, then a wake at 10 ns with the release 0.1 µs later). It averages the rail over a sliding div16 period, so the stages' periodic ripple drops out. On the rail of bf1605b (schematic) it read a step of −1.7 mV at slow and +4.5 mV at fast, and the rail came within 0.2 mV 7.9 ns and 13.0 ns after the release.

Both the step and the time constant were too large. Stages 1 to 3 draw 32 to 36 µA while held in reset, because the clock keeps running into them, and 109 to 117 µA once they run, so the dummy must carry 77 µA at slow and 81 µA at fast. The rppd dummy drew 73 and 97 µA. The rppd sheet resistance spreads by ±10% over the process corners, and its switches are weakest at slow. The rail's 250 Ω and 15 pF then needed more than three time constants for the last 0.2 mV.

The rail now differs in three ways.

- The dummy is an rhigh resistor of about 13 kΩ with the same switches. Its process spread is larger than rppd's, but its temperature coefficient of −2300 ppm/K works against it between slow at 125 °C and fast at −40 °C, so it draws 70.7, 72.2 and 83.3 µA at slow, tt and fast.
- The drop resistor is halved to 125 Ω and the bleed is twice as wide. A fixed rhigh load of about the stages' own current, switched off in standby, keeps the stages' share of the drop, so the rail's level holds at every corner. The time constant is about 1.9 ns with the same 15 pF. Halving the decoupling instead doubled the rail's dip at the release (design note "clock_rail: half the decoupling doubled the dip at the release").
- The bleed and the fixed load take a full-swing copy of the enable, so the rail no longer creeps after wake (design note "clock_rail: the rail crept for 85 ns after wake").

The figures below are from the release testbench with the rail as now (schematic). The first figure of each pair is the case with en high throughout, the second the wake case. The div32 edges are compared with settled edges in the same div64 state.

| corner | rail before release | rail after | within 1 mV | within 0.2 mV | div32 edges 2 to 5 against the settled ones | ripple (peak to peak) |
|---|---|---|---|---|---|---|
| slow | 0.99485 V | 0.99359 V | at once | 5.0, 5.1 ns | within 0.14, 0.20 ps | 1.6 mV |
| tt | 1.00517 V | 1.00401 V | at once | 5.5, 5.5 ns | within 0.10, 0.10 ps | 2.1 mV |
| fast | 1.01299 V | 1.01335 V | 2.6, 3.3 ns | 5.8, 6.2 ns | within 0.06, 0.10 ps | 2.7 mV |

On the rail of bf1605b the second div32 edge was 0.97 ps late at fast and 0.31 ps at slow, which is the 1 ps seen in the loop bench's steps above. The running level moved by +0.1 mV at slow and −1.5 mV at fast against bf1605b. The first div32 edge after the release depends mostly on where the release falls in the 2.4 GHz clock period (design note "tspc_div2: the first edge after the release depends on the release's phase"), and the rail moves that by 1.5 to 3 ps.

After wake the rail is within 5, 1 and 0.2 mV of its level 25.4, 30.0 and 33.8 ns after en at slow, 19.8, 23.4 and 26.8 ns at tt and 14.6, 17.2 and 19.8 ns at fast, against 85 ns for 0.2 mV at slow before. The slowed enable crosses the inverters' threshold only after about 5 ns. The logic releases the dividers about 0.1 µs after wake.

The converter's rail is the same cell with hold tied low. Its own load of about 47 µA is smaller than the fixed load, so it now sits about 8 mV lower (1.0023 V against 1.0105 V at slow). The two rails draw about 0.6 mA more each at tt (1.08 mA in the bleed and the fixed load against about 0.49 mA), about 1.4 mW for the two. In standby the rail draws 0.62 µA at slow and 1.85 µA at fast, as before.

In the stress bench at fast (schematic) the worst device and the stages on the rail read as on bf1605b. The enable copy's edges cross vdd and ground by up to 0.5 mV, so its inverter, the bleed and the fixed load's switch read 1.2602 to 1.2605 V in both instances, as the enable inverter and the header already did (design note "clock_rail: the rail crept for 85 ns after wake"). These eight devices are new above 1.26 V. A kit inverter in the coarse bank's drivers also read 1.2641 V against 1.2599 V, although that bank did not change.

The divider testbench divides by 32 and 64 in all ten cases at slow and fast with the rail as now, and at tt with the rail before its enable's capacitor and the dummy's switches were set back, whose running rail is the same (by hand on the working tree, schematic). Its wake measure looked for the rail falling through 5 mV above its level, which a rail that settles from below never does, so it now takes the last time before the release that the rail is more than 5 mV away on either side. It reads 15.0 ns at slow and 14.4 ns at fast, which is the release itself, since that case releases the dividers 15 ns after wake.

With this rail the loop bench's transistor decks can start the count 1.5 periods after the release instead of 3.5. That has not been run yet.
