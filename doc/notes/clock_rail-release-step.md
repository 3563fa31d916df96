# clock_rail: the rail stepped at the dividers' release

The loop bench's count at slow read 0.157 MHz from the tank deck at the same codes (CI run of 21554c2, schematic), because the divider's delay was still creeping when the count started 3.5 periods after the release (design note "Transistor run drifted after the first TSPC stages moved onto the clock rail"). The cause is the rail itself. While the stages are held in reset they draw almost nothing, and at the release TSPC stages 1 to 3 start to draw their switching current through the rail's 250 Ω.

We ran the divider chain from a 4.8 GHz source with the reset released at 20 ns, en high throughout (a copy of the divider testbench with one run, schematic). The three stages draw 110 µA at slow, 113 µA at tt and 117 µA at fast once they run, so the charge per cycle barely moves with the corner.

| corner | rail before release | rail after | within 1 mV after release | first div32 edge against the settled ones |
|---|---|---|---|---|
| slow | 1.0236 V | 0.9935 V | 20.7 ns | 30 to 43 ps early |
| tt | 1.0290 V | 1.0035 V | 15.5 ns | 26 to 32 ps early |
| fast | 1.0364 V | 1.0148 V | 10.9 ns | 23 to 25 ps early |

The first divided edge after a wake is the one that the preset state aims at the reference, so a 30 to 43 ps error there also costs the relock.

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
