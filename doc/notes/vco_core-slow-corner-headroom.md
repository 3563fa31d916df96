# No start-up at the slow corner

At the slow corner (1.14 V, 125 °C, mos_ss) `bench/tank_tb.sp` shows no oscillation at any coarse code, with tail code 4 or 7. The operating point at tail code 4 puts the tail node at 0.13 V, because each 128 µm sg13_hv_nmos needs about 1.01 V gate to source at 1.7 mA there. The tail mirror (diode at about 0.5 V gate to source) is then in triode, the base leg carries 2.6 mA instead of 3.8 mA, the total is 3.4 mA instead of 5 mA, and the pair's transconductance is too low to start the tank. At tt the tail node sits near 0.3 V and at fast the oscillator runs at every code.

A tail mirror four times wider (same ratio) did not help. The tail node only rose to 0.16 V and the tail current fell to 2.4 mA, since the wider diode's lower gate voltage left the legs just as far in triode.

The headroom under the pair is vdd minus the hv gate-source voltage, so it cannot be recovered inside the mirror. A wider pair lowers the gate-source voltage but brings back the transconductance lag (see vco_core-pair-width.md). This is still open. The candidates are a tail that works at about 0.1 V (a trimmed resistor tail as in the bottom-pinning paper, with its current spread over corners), a lower tank common mode, or a pair with lower threshold that still meets the stress rule.
