# model: two checks that stopped the first full benches

The first full model bench at tt (f4b8a04) stopped after 34.5 CPU-minutes on its own check of the side reads, which required a larger tail code to raise the frequency. The reads gave −8.70 MHz a code at tt (and −3.18 MHz at slow): a larger tail current lowers the frequency on the schematic. The check now takes only the step's size, between 1 and 50 MHz a code.

The first full bench at slow (8f2ec9f) stopped after 38 CPU-minutes because the detector testbench printed two failed measures. Both were `tdec`, the time at which the sense latch's decision node crosses mid-supply, in fixed-delay cases whose decision did not change, so that node never crossed. The testbench uses `tdec` only for its resolve and margin figures, which the model does not take. The bench now accepts failed `tdec` measures alone, and only when the testbench's own failure count equals their number. Offset, hysteresis and the retiming delay come from the bisection and the `up` crossings, which ran.
