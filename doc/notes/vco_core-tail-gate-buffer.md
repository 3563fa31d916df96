# A first tail-gate buffer rang on wake

We drew a bias block with the oscillator fed from the iref mirror and a new tail for it, and kept neither. The present core needs about 50 µA at its 100 to 1 mirror, while the new bias gives its replica 10 µA, so the two only work together, and the new tail did not work yet.

## What was drawn

- Bias: the β-multiplier removed, an always-on core of exactly 40 µA (iref 20, fold 4, pinning diode 16), a 10 µA replica leg that is never switched, and 25 µA legs for the divider, converter and buffer switched by the enable with their gates kept.
- Tail: a self-biased replica at 10 µA, a two-stage Miller follower with a PMOS output copying the replica node onto the tail-gate line, and the tail in groups of 750 base units and 90, 180, 360 and 720 units (sg13_lv, L = 0.13 µm), each switched at its gate by a transmission gate and a pull-down from kit cells. Code 15 is 2.8 times code 0.
- A plain NMOS follower was ruled out first. One tail unit at 10 µA needs 0.57 to 0.66 V on its gate across the corners and the follower's own gate-source voltage is 0.56 to 0.59 V (DC runs, schematic), so its input would sit near 1.25 V, above the 1.14 V supply at slow.

## What went wrong

- The wake deck (bias, core and coil at tt, code 0, schematic) showed the gate line at 0.58 V in standby, dipping to 0.44 V on wake, overshooting to 0.65 V at about 40 ns and not settled at 60 ns. The requirement is the tail current within 1% in 0.1 µs.
- While the line overshot, the tail drew 11 to 14 mA against the 7.5 mA intended. At the end of an earlier run, with the tank running, it settled at 11.3 mA at slow and 12.3 mA at tt, more than 750 times the replica current, and the cause was not found.
- The tank starts on its own within about 40 ns of wake, so a wake bench cannot hold the tank still to read the tail current. It has to include the start-up, or read a separate DC replica.

## What the swing needs

With the present core at coarse 32, fine 128, tail code 4 and the oscillator bias forced to 50 µA (schematic), the tail drew 5.38 mA at tt, and the swing was 0.30 V single-ended at 4.713 GHz, below the 0.4 V window. At slow the tank did not start (0.017 V after 36 ns). The swing window of 0.4 to 0.62 V at tt therefore needs roughly 7 to 11 mA, above the 5 to 7 mA budget of vco_core, and the smallest tail code must give at least about 7.5 mA for the slow corner to start.

## Outcome

The present core drives the gate line from a single-stage follower (an NMOS pair with a PMOS mirror, its output loaded by the leg gates), so the line has one slow pole and cannot ring. The buffer's sink takes the replica gate, so it also starts from a grounded line. The excess tail current came from the replica, whose copy of the pair had its gates at vdd while the tail node rose with the swing (see the note on the tail current growing with the swing).
