# The lock flag rises while the detector slips cycles

In the logic bench at tt (model tables from the tuning bench), the loop was locked at 147 MHz and 125 °C, put in standby, and woken after the reference had stepped to 153 MHz. WAKE went to ACQUIRE with the held codes, about 190 MHz below the new target. The detector then slipped a cycle about every 26 reference cycles, so each 32-decision window was close to balanced. The gears shifted and the lock flag rose 1.48 µs after wake, while the divided count was 20 short in 512 reference cycles. The div64 monitor in LOCKED later sent the loop to SEARCH, and it locked at the right frequency 63.9 µs after wake.

With the planted search fault the same happens after a search that ends far from the reference. The cases below and above the bank's reach then report lock before any count, so the out-of-range row is missed as well.

The decision windows cannot tell a slipping loop from a locked one. A div64 count within one of its target is needed before the lock flag rises. The case `ref_step_in_standby` stays in the bench as a listed miss until then.
