# Tail trim spans less current than units

With 84 base units and a step of 10 units, code 15 holds 2.8 times the units of code 0. The tank testbench at coarse 0 and fine code 128 (schematic) gave a smaller current ratio:

| corner | temperature | code 0 | code 15 | ratio | swing at code 15 |
|---|---|---|---|---|---|
| fast | −40 °C | 8.68 mA | 20.3 mA | 2.34 | 0.910 V |
| slow | 125 °C | 8.82 mA | 11.8 mA | 1.34 | 0.619 V |

The replica's copy of the pair runs at one current density, that of the pair near a middle code. At a higher code the pair needs more gate-source voltage, so the tail node falls below the copy's source and the units, in triode, carry less than the replica current. At the slow corner the tail node sits near 0.06 V at code 15 and the pair itself limits the current, so no tail width gives much more than 12 mA there.

The step was raised to 14 units (code 15 is 3.5 times code 0 in units) to widen the span at tt and fast. At the slow corner the span stays near 1.3, which still covers the swing window there because the swing per milliampere is highest where the current is limited. A tail that tracks the pair's density at every code would need a replica copy that scales inversely with the code, which we did not try.
