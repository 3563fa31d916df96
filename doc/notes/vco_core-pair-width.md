# Oscillator pair too wide for the hv device

The first core used 192 µm sg13_hv_nmos devices (13 µA/µm at 2.5 mA), chosen for a low gate-source voltage and tail headroom. In `bench/tank_tb.sp` at tt it oscillated at code 0 with only 0.34 V of single-ended amplitude at 4.9 mA, although the passive tank (coil, bank, loads) measured about 380 Ω differential near 5.2 GHz, which predicts about 0.6 V.

The drain current of one device, probed in transient, lagged the opposite drain voltage by about 45 degrees at 5.2 GHz and went negative for part of the cycle. At that current density the hv device's transit time is a large fraction of the period, so most of its transconductance does not cancel tank loss. The amplitude scaled with tail current, so this was not the triode limit.

We narrowed the pair. At 96 µm the amplitude rose to 0.56 V, but at code 63 and tail code 4 the oscillator no longer started. At 128 µm (20 µA/µm, about 0.95 V gate to source) it gives 0.48 V at code 0 and still starts at code 63, slowly. The tail mirror was widened to 12.5 µA/µm to keep its headroom under the higher tail node swing.

The pair went back to 192 µm when the tail became replica-biased and the slow corner needed about 7 mA (see vco_core-slow-corner-headroom.md). The amplitude penalty came back with it. At tt, code 63 and tail code 4 the single-ended amplitude is 0.33 V at 5.9 mA (`bench/tank_tb.sp`, schematic), against 0.48 V for the 128 µm pair at 5 mA.
