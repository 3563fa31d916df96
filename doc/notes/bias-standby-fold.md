# Always-on bias current at its limit

The wake testbench (coarse 25, tail code 2, schematic) read the bias's standby draw, iref included, as 39.4 µA at tt, 38.6 µA at slow and 40.6 µA at fast, against the 40 µA that the design review (R7) gives the always-on core. At fast it also read 40.9 µA at 125 °C. The draw was iref 20 µA, the standby fold 10 µA and the two 4 µA keep-alives, with each mirror about 6 to 17% above its ratio because the copies see more drain voltage than their diodes.

The standby fold now carries 5 µA into a PMOS diode of half the width, so pgate keeps its 2.5 µA/µm and every leg its current. The switched fold grows from 40 to 45 µA and its diode half from 16 to 18 µm, so the on-state diode still carries about 51 µA. The iref diode is split into 1 µm fingers, the same as both folds. The keep-alives are unchanged, because they set the replica's and the pinning node's standby levels.

With the switched fold's drain switch kept at 2 µm, the on-state legs came out 0.7% low at tt (tail current 9.83 against 9.92 mA at the operating point with en high and no oscillation), because the switch dropped more at 45 µA. At 3 µm the legs are within 0.2% of their earlier currents at every corner (tail current 9.917, 7.654 and 10.001 mA against 9.919, 7.654 and 10.021 mA at tt, slow and fast).

The wake testbench now also reads the standby draw at −40 and 125 °C after the wake, since the limit holds over temperature.

| figure (wake testbench, schematic) | tt | slow | fast |
|---|---|---|---|
| bias standby draw at the corner's temperature (µA) | 34.05 | 33.47 | 34.92 |
| at −40 °C (µA) | 34.04 | 33.18 | 34.92 |
| at 125 °C (µA) | 34.22 | 33.47 | 35.24 |
| before, at the corner's temperature (µA) | 39.43 | 38.63 | 40.62 |
| tail current after wake (mA) | 9.262 | 9.317 | 10.151 |
| before (mA) | 9.263 | 9.313 | 10.172 |
| tail current within 1% after wake (ns) | 15.9 | 22.7 | 14.6 |
| before (ns) | 15.9 | 22.7 | 14.6 |

The largest draw, 35.2 µA at fast and 125 °C, leaves 4.8 µA under the limit. The oscillator core and the coarse bank draw another 5.6 to 6.2 µA and 12.8 to 15.5 µA in standby, which are not part of the bias core.

The model bench at tt (schematic) gives the same tail codes (2 and 2), swings (0.550 and 0.542 V), swing settling (5.75 ns) and band (4.4185 to 5.1087 GHz) as on the design before the change. The START frequency moved by 20 kHz (4.720099 against 4.720079 GHz), the drift over 40 °C by 0.03 MHz (−23.46 against −23.43 MHz) and the restore after the worst coarse step from 12.56 to 12.34 ns.
