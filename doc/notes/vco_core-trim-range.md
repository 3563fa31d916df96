# Tail trim spans less current than units

With 84 base units and a step of 10 units, code 15 holds 2.8 times the units of code 0. The tank testbench at coarse 0 and fine code 128 (schematic) gave a smaller current ratio:

| corner | temperature | code 0 | code 15 | ratio | swing at code 15 |
|---|---|---|---|---|---|
| fast | −40 °C | 8.68 mA | 20.3 mA | 2.34 | 0.910 V |
| slow | 125 °C | 8.82 mA | 11.8 mA | 1.34 | 0.619 V |

The replica's copy of the pair runs at one current density, that of the pair near a middle code. At a higher code the pair needs more gate-source voltage, so the tail node falls below the copy's source and the units, in triode, carry less than the replica current. At the slow corner the tail node sits near 0.06 V at code 15 and the pair itself limits the current, so no tail width gives much more than 12 mA there.

The step was raised to 14 units, so code 15 holds 3.5 times the units of code 0. The same deck at the fast corner and −40 °C then gave 8.68 mA at code 0 and 23.5 mA at code 15, a ratio of 2.71, with 0.981 V a side. At the slow corner the span stays near 1.3 (125 °C, coarse 63: 7.99 mA at code 0, 11.4 mA at code 15), which still reaches the window there, since code 15 gives 0.490 V a side. A tail that tracks the pair's density at every code would need a replica copy that scales inversely with the code, which we did not try.
