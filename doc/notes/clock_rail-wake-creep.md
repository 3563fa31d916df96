# clock_rail: the rail crept for 85 ns after wake

The rail's bleed and the dummy's enable switch took their gates from the slowed enable (`ens`), whose RC of about 8 ns keeps a fast edge on en away from the header's inverter. The bleed is a saturated NMOS, so its current followed the last millivolts of that gate for many time constants, and the rail with it. In the release testbench's wake case (`rail_release_tb.sp`, wake at 10 ns, release 0.1 µs later, schematic on bf1605b) the rail came within 5, 1 and 0.2 mV of its level before the release only 51, 70 and 85 ns after wake at slow, and 42, 57 and 71 ns at fast. The logic releases the dividers about 0.1 µs after wake, so the release at slow met a rail still moving by about 0.2 mV.

The bleed now takes a full-swing copy of the enable (`on`), made by a second small inverter from the header's gate. `enb` switches once `ens` crosses the inverter's threshold and is then at a rail, so the bleed's current is fixed from that moment and the rail settles on its own time constant. The dummy's enable switch stays on `ens`. It works in triode in series with about 13 kΩ, so the last millivolts of its gate barely move the dummy, and on `on` it put 1.287 V across itself when hold's 30 ps edge pulled its drain below ground at the release (stress bench, fast, schematic). When hold rose again at standby entry, the same drain jumped to 0.12 V and lifted `on` 4.5 mV above vdd, so the new inverter and the bleed read 1.2645 V. In standby `on` and `ens` are low, so the bleed, the dummy and the fixed load are off as before. With the rail of the fix (see "clock_rail: the rail stepped at the dividers' release") the wake case gives the figures in that note.

## Stress of the enable copy

With the bleed's gate off `ens`, the enable's RC fell to about 4 ns, so `ens` was at vdd by the stress bench's standby entry at 40 ns, and the jump of the dummy switch's drain there put 1.2605 V across it (stress bench, fast, schematic). The enable's capacitor is now 110 fF in place of the bleed's gate, which restores about 8 ns, and the switch reads 1.2364 V against 1.2481 V on bf1605b.

The copy's own edges cross vdd and ground by about 0.6 mV, since its input `enb` moves while the copy drives the bleed's large gate. The new inverter, the bleed and the fixed load's switch read up to 1.2605 V in both rail instances, as the enable inverter and the header did before (1.2601 to 1.2603 V). We tried taking the copy's supply from `top`, a few millivolts below vdd. The inverter's PMOS still read 1.261 V to its bulk, and the bleed's gate followed the header's drop, so the rail rose by 17 mV at fast (1.0319 V against 1.0148 V, release testbench, schematic). That was not kept.
