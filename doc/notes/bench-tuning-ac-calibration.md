# Tank AC sweep at its operating point reads the coarse steps small

The tuning bench takes every code's frequency from an AC sweep of the tank at its DC operating point and checks it against settled transient reads at both band ends and at the steps 3 to 4 and 59 to 60. At tt (schematic) the AC resonance ran 270 MHz below the transient at coarse 0 fine 255 (4.903 against 5.174 GHz) and 80 MHz below it at coarse 63 fine 0 (4.288 against 4.367 GHz). The step 3 to 4 at fine 255 was 11.6 MHz in AC and 16.7 MHz in the transient, and the step 59 to 60 at fine 0 was 8.2 against 10.8 MHz. A fixed capacitance offset between the two cannot give both ends.

The cause is the off cells. At the operating point their floating nodes sit near ground, while in oscillation the followers pump them up, so the switch junctions are reverse biased and an off unit holds less capacitance. The binary cells do not follow their weight there either: over codes 0 to 3 (b0 and b1 turning on) the transient fell 42.2 MHz where a uniform unit gave 46.2 MHz.

Fix: the bench calibrates the AC table in 1/f² with three least-squares terms, an offset and one term a unit off for the thermometer and for the binary cells, fitted to the eight transient reads. It fails when a transient step or fine range differs from the calibrated table by more than 0.1 of the local coarse step (a code, for the three-code pairs). At tt the largest difference is then 0.072 (fine range at coarse 0, 47.0 MHz in the transient against 48.0), and the single steps agree within 0.046.

The AC deck runs without KLU, because KLU printed a singular-matrix warning at single frequency points of some sweeps.

Restore after the step 4k+3 to 4k+4 was 31.5 ns at 3 to 4 and 24.0 ns at 59 to 60 (tuning bench, tt, schematic), and a start-up at coarse 0 needed 50 ns to hold within 0.1 MHz. The deck segments are sized for these, about 230 ns of tank deck a corner, and can be cut once the bank restores in a few nanoseconds.
