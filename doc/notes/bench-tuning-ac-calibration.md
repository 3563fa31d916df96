# Tank AC sweep at its operating point reads the coarse steps small

The tuning bench takes every code's frequency from an AC sweep of the tank at its DC operating point and checks it against settled transient reads at both band ends and at the steps 3 to 4 and 59 to 60. At tt (schematic) the AC resonance ran 270 MHz below the transient at coarse 0 fine 255 (4.903 against 5.174 GHz) and 80 MHz below it at coarse 63 fine 0 (4.288 against 4.367 GHz). The step 3 to 4 at fine 255 was 11.6 MHz in AC and 16.7 MHz in the transient, and the step 59 to 60 at fine 0 was 8.2 against 10.8 MHz. A fixed capacitance offset between the two cannot give both ends.

The cause is the off cells. At the operating point their floating nodes sit near ground, while in oscillation the followers pump them up, so the switch junctions are reverse biased and an off unit holds less capacitance. The binary cells do not follow their weight there either: over codes 0 to 3 (b0 and b1 turning on) the transient fell 42.2 MHz where a uniform unit gave 46.2 MHz.

Fix: the bench calibrates the AC table in 1/f² with three least-squares terms, an offset and one term a unit off for the thermometer and for the binary cells, fitted to the eight transient reads. It fails when a transient step or fine range differs from the calibrated table by more than 0.1 of the local coarse step (a code, for the three-code pairs). At tt the largest difference is then 0.072 (fine range at coarse 0, 47.0 MHz in the transient against 48.0), and the single steps agree within 0.046.

The AC deck runs without KLU, because KLU printed a singular-matrix warning at single frequency points of some sweeps. Every code's operating point needs gmin stepping, so the deck skips the direct Newton attempt (`.option noopiter`). Eight codes then took 7.6 s instead of 12.4 s with identical sweeps (AC deck alone, tt, schematic). The 128 operating points are still most of the AC deck's cost, about 1 s each.

## Runs on the stiff pinning node

The high deck holds coarse 0 fine 255 for 70 ns from the operating point and the low deck holds coarse 59 fine 0 for 44 ns before their first reads. The later segments are 16 to 32 ns (see the note on the tuning bench's pinning drift). The tank starts from a 4 mA kick for 100 ps. Restore is the time after the worst step (4k+3 to 4k+4) until the frequency stays within 0.1 MHz of the segment's window. It includes the tail of the drift after the step, so it is longer than the restore testbench's figure.

| figure (tuning bench, schematic) | tt | slow | fast |
|---|---|---|---|
| low_ghz | 4.36078 | 4.19164 | 4.55465 |
| high_ghz | 5.03303 | 4.87410 | 5.18835 |
| fine_span_steps | 2.9783 | 2.5234 | 3.6981 |
| restore_ns | 15.91 | 16.17 | 15.03 |
| ac_disagreement_share | 0.0666 | 0.0621 | 0.2889, fails |
| CPU minutes | 15.90 | 14.95 | 15.40 |

Each corner ran its three decks one after another and took 15 to 16 minutes of wall time. At fast every read settled, but the calibrated AC table and the transient disagree beyond the bench's limit, so the bench fails there. The transient fine range is smaller than the calibrated one at both band ends (43.9 against 47.1 MHz at coarse 0, 30.5 against 32.3 MHz at coarse 63), and the step 59 to 60 is larger (9.6 against 8.4 MHz). The three calibration terms describe the coarse bank only, so a fine bank whose varactors hold less capacitance swing in oscillation than at the operating point is not covered. At tt and slow the same figures agree within 0.07 of the local coarse step.

## A fine-range term

The fast corner's failure came from the calibration's model, which had no fine-bank term. The varactors of the fine bank swing less capacitance in oscillation than at the operating point, in the same way as the off cells of the coarse bank, so the calibration now fits a fourth term in 1/f² that scales with the fine code (0 at fine 0, the whole term at fine 255). The check itself is unchanged. With the fixed tank capacitor cut for the band top (see vco_core-band-centre.md) the bench passed at every corner:

| figure (tuning bench run by hand, schematic) | tt | slow | fast |
|---|---|---|---|
| low_ghz | 4.42414 | 4.25379 | 4.61854 |
| high_ghz | 5.12853 | 4.97229 | 5.28107 |
| fine_span_steps | 2.9067 | 2.5882 | 3.1727 |
| coarse step, smallest to largest (MHz) | 7.78 to 15.35 | 7.90 to 15.97 | 7.41 to 14.15 |
| fine_range_min_mhz | 30.02 | 27.35 | 31.22 |
| restore_ns | 16.17 | 16.45 | 14.31 |
| ac_disagreement_share | 0.0553 | 0.0420 | 0.0598 |
| CPU minutes | 16.3 | 16.4 | 16.9 |

The three corners ran side by side with one loop bench beside them, and each took 9 to 10 minutes of wall time. The cost is above the 10 CPU-minutes a corner that the plan gives this bench, because the reads must wait for the tank amplitude's slow settling.
