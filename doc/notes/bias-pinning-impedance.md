# Slow drift from the pinning node

With the mended coarse bank, the transistor loop deck at tt (coarse 17, fine 137, schematic) still drifted upward by about 2.3 MHz between 20 and 100 ns after the kick, about 0.3 MHz every 10 ns at the time of the free-running count. The count's first and last periods then differed by 0.43 MHz against the 0.1 MHz that the bench allows, and the step runs saw the oscillator 1.2 MHz away from the counted reference.

Saving the bank's internal nodes showed vpin still falling by about 1 mV every 10 ns at 100 ns, with the gate rail (whose sink mirrors vpin) and the floating-node averages following it. The pinning diode ran at 2 µA while the mended bank hangs the gates of 136 follower and 136 bleed fingers on vpin, several picofarads, so the node settled over hundreds of nanoseconds after the oscillation started and its swing coupled in through the followers.

The pinning diode now runs at 16 µA with eight times the width, so vpin keeps its voltage and every copy in the bank keeps its current, while the node's impedance falls eightfold. vpin then settles within about 50 ns of the kick, and the same deck drifts by about 0.08 MHz every 10 ns after 30 ns (0.54 MHz from 20 to 100 ns). The always-on bias core grows from about 32 to 46 µA, above the 40 µA that the plan gives it. What is left of the drift follows the tank amplitude, which settles over about 100 ns.
