# cml_to_cmos: output on its own rail too weak for stage 1 at slow

With TSPC stages 1 to 3 on the shared clock rail and the converter's squaring inverter and output on a rail of its own, the loop bench's transistor run at slow found the wrong divider period (CI run of a821e92), while the divider testbench at slow counted right. We reproduced it with a short deck of the analog top, built as the loop bench's transistor run builds it (dividers released at 12 ns through a kit buffer, reference held low) but with the codes held by sources instead of the logic: slow, coarse 10, fine 137, tail code 5, 60 ns, schematic, run by hand at about 3.4 CPU-minutes.

The tank swung 0.54 V a side, inside the testbench's range. The converter's squaring inverter, on its rail at 1.016 V with the standby footer in series with its NMOS, moved sq only from 0.16 to 0.82 V at 2.4 GHz. Its output inverter then gave d2 from 0 to 0.91 V with edges of about 200 ps, so the clock of stage 1 stopped 0.1 V short of the stage's own rail (1.01 V). Stage 1 divided by three from its second period on (d4 every 6 tank cycles), and div32 and div64 came every 48 and 96 tank cycles. The loop bench had read a 24-cycle period in its deck with the logic, so the two runs do not miss in the same pattern, but both lose stage 1's count. The divider testbench has no wire load on d2 and ideal 25 uA bias currents, which left just enough edge.

## Runs

Each run is the short deck above with one change to the converter (stages 1 to 3 on the shared rail in every run).

| converter | sq swing (V) | div32, tank cycles | kept |
|---|---|---|---|
| squaring inverter and output on own rail, with footer (as in a821e92) | 0.16 to 0.82 | 48 | no |
| whole converter on vdd, no rail, no footer | not saved | 32 | no, its output crosses the oxide limit at fast |
| own rail, no footer | 0.12 to 0.83 | 32 | no, too little margin |
| own rail, footer, squaring inverter and footer twice as wide | 0.04 to 0.91 | 32 | no, the footer belongs to the standby enable |
| own rail, no footer, squaring inverter twice as wide | 0.02 to 0.92 | 32 | yes |

## Fix

The squaring inverter now has XM7 at 2 um and XM8 at 4 um, which keeps its trip point and doubles its drive, and it has no footer. The rail's enable (`on`, from the half-size copy of the ib diode) stays, since the rail's bleed must stop in standby. The coupling capacitor now sees about 12 fF of gate, so g keeps more than 80% of the amplifier's swing.

With this the divider testbench at slow divides by 32.02 and 64.03 in all ten of its cases, 5.2 GHz and 0.35 V a side included, where the chain on the rail had read 96 for div64 before. At fast every case also reads 32.00 and 64.00. The short top deck at the loop bench's codes of tt (coarse 24, fine 97, tail code 2) and fast (coarse 40, fine 153, tail code 1) counts 32 and 64 in every period after the first, with sq swinging from about −0.02 V to the rail (schematic, about 3 CPU-minutes each). The converter with its rail draws 0.69 mA at slow and 1.38 mA at fast while running (divider testbench, schematic). Without a footer the squaring inverter draws from the rail's PMOS diode in standby, a threshold below vdd, 1.9 uA at slow and 4.7 uA at fast (divider testbench, wake case).

A footer under XM7 for the standby enable must leave sq swinging to within about 0.1 V of the rail at slow, or stage 1 miscounts again. Any change to the converter's output stage is therefore checked with the short top deck or the loop bench at slow, not with the divider testbench alone.
