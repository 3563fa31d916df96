# vpin pushed up on wake

The wake testbench (coarse 25, tail code 2, schematic) shows vpin rising by 88 mV at tt, 109 mV at slow and 74 mV at fast when en rises, and coming back within 0.5 mV of its final value only 18, 32 and 15 ns after the edge. While vpin is high the bank's followers and bleeds carry more current and the oscillator runs off frequency by about 0.13 MHz per mV, so the first tens of nanoseconds after a wake are spent on this rather than on the tail.

Two charges arrive together. The drain of the 144 µA leg sits at vdd in standby and dumps its charge into vpin when its switch closes, and pgate is pulled down by all the legs at once (see the note on pgate on wake), so the leg carries more than its share until pgate recovers. The tail current is within 1% in 13 to 22 ns, so the wake time is set by vpin and not by the tail.

We did not mend this. Holding the leg's drain near its on voltage in standby (a keeper from the keep-alive half) and turning the pinning leg on a few nanoseconds before the others are the changes we would try first.

The start-up kick is smaller. In the tank testbench (coarse 25, schematic) vpin moved by at most 12.6 mV after the kick at tt (tail code 0) and 8.9 mV at slow and 125 °C (tail code 2), against 19 mV at slow with the 16 µA diode, and 12.2 mV at fast, −40 °C and coarse 32. The bench's settling read, the last time vpin is more than 0.5 mV from its mean over 28 to 30 ns, gave 29.7 ns in all three runs. The read takes vpin sample by sample, so a ripple at twice the oscillator frequency above 0.5 mV would give the same answer as a slow drift, and we did not separate the two. The read should average vpin over each cycle before it is judged.
