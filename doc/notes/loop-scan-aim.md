# Scan aimed the coarse code two steps off

The first loop runs at tt with the mended bank chose a coarse code whose fine range (4.803 to 4.842 GHz) missed 4.8 GHz, so the settling run had no preset. The scan read five coarse codes 16 apart with 1.5 ns after each step, while the tank rang for about 3 ns after four thermometer cells turned on, so the reads were up to 20 MHz off. Interpolating the frequency itself across 16 codes added its own error.

The scan now waits 4 ns after each step and interpolates 1/f², which follows the tank capacitance and so the code. The settling run no longer depends on the aim either: its reference is taken from the fitted model at the chosen fine code, half a code up, and the bench fails only if that reference leaves 147 to 153 MHz.
