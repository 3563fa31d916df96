# Code 0 too strong at the fast corner

The first trim had 100 base units, about 8.4 mA at 84 µA a unit. With the tank testbench at fine code 128 (schematic) code 0 gave:

| corner | temperature | coarse | tail current | swing a side |
|---|---|---|---|---|
| tt | 25 °C | 25 | 9.30 mA | 0.560 V |
| fast | −40 °C | 25 | 10.2 mA | 0.623 V |
| slow | 125 °C | 0 | 9.41 mA | 0.507 V |

At the fast corner and −40 °C no code puts the swing under 0.58 V, and the higher coarse codes raise it further. The tail runs 11 to 21% above its unit count because the units run at the tail node of the oscillating pair and the buffer carries a small offset.

The base group was cut to 84 units. The same deck then gave 0.566 V a side at code 0 at the fast corner, −40 °C and coarse 0, the highest swing of code 0 we saw. At the slow corner and 125 °C code 0 gave 8.82 mA and 0.473 V at coarse 0, and 7.99 mA and 0.284 V at coarse 63, where the swing took 22.5 ns to settle within 1%. The two ends cannot be moved apart with this trim alone, since the swing per milliampere is nearly the same at both corners (0.054 V/mA slow, 0.061 V/mA fast) while the slow corner needs its start-up current.
