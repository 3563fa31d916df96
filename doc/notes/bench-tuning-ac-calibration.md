# Tank AC sweep at its operating point reads the coarse steps small

The tuning bench takes every code's frequency from an AC sweep of the tank at its DC operating point and checks it against settled transient reads at both band ends and at the steps 3 to 4 and 59 to 60. At tt (schematic) the AC resonance ran 270 MHz below the transient at coarse 0 fine 255 (4.903 against 5.174 GHz) and 80 MHz below it at coarse 63 fine 0 (4.288 against 4.367 GHz). The step 3 to 4 at fine 255 was 11.6 MHz in AC and 16.7 MHz in the transient, and the step 59 to 60 at fine 0 was 8.2 against 10.8 MHz. A fixed capacitance offset between the two cannot give both ends.

The cause is the off cells. At the operating point their floating nodes sit near ground, while in oscillation the followers pump them up, so the switch junctions are reverse biased and an off unit holds less capacitance. The binary cells do not follow their weight there either: over codes 0 to 3 (b0 and b1 turning on) the transient fell 42.2 MHz where a uniform unit gave 46.2 MHz.

Fix: the bench calibrates the AC table in 1/f² with three least-squares terms, an offset and one term a unit off for the thermometer and for the binary cells, fitted to the eight transient reads. It fails when a transient step or fine range differs from the calibrated table by more than 0.1 of the local coarse step (a code, for the three-code pairs). At tt the largest difference is then 0.072 (fine range at coarse 0, 47.0 MHz in the transient against 48.0), and the single steps agree within 0.046.

The AC deck runs without KLU, because KLU printed a singular-matrix warning at single frequency points of some sweeps. Every code's operating point needs gmin stepping, so the deck skips the direct Newton attempt (`.option noopiter`). Eight codes then took 7.6 s instead of 12.4 s with identical sweeps (AC deck alone, tt, schematic). The 128 operating points are still most of the AC deck's cost, about 1 s each.

## Runs on the mended banks

The decks now hold coarse 0 fine 0 for 96 ns and coarse 59 fine 0 for 38 ns before their first reads, because the pinning bias drifts after start-up (see the note on the tuning bench's pinning drift). The later segments are 14 to 30 ns. The tank starts from a 4 mA kick for 100 ps. Restore is the time after the worst step (4k+3 to 4k+4) until the frequency stays within 0.1 MHz of the segment's window. It includes the tail of the pinning drift, so it is longer than the restore testbench's figure.

| figure (tuning bench, schematic) | tt | slow | fast |
|---|---|---|---|
| low_ghz | 4.36083 | 4.19160 | stopped |
| high_ghz | 5.03094 | 4.87254 | stopped |
| fine_span_steps | 2.9414 | 2.5126 | stopped |
| restore_ns | 15.54 | 19.45 | stopped |
| ac_disagreement_share | 0.0617 | 0.0650 | stopped |
| CPU minutes | 17.09 | 15.31 | 12.72 |

The tt run had its three decks one after another and took 17 minutes of wall time. The fast run stopped in the high deck on a fine step (see the note on the tuning bench's pinning drift). The slow column is from a run with an 84 ns lead at coarse 0, which passed there. The same lead failed at fast, where the frequency was still more than 0.1 MHz from its window 78.7 ns into the 84 ns segment, so the lead is now 96 ns. At slow the reads at coarse 0 fine 0 and fine 255 came within 0.3 ns of the time the check allows.
