# Decks with XSPICE devices ran at a tighter truncation rule

The transistor loop deck cost about 7.4 s of CPU for each nanosecond, against 4.5 s for the same deck with its loop logic and bridges taken out (20 ns runs at tt, schematic). Every bridge added the same cost. One `adc_bridge` on any node, even a static one, raised an 8 ns run from 2,051 to 3,113 time points, and the step then kept collapsing from the 4.17 ps limit to about 1 ps and growing back.

The cause is in ngspice itself. A circuit with any XSPICE `A` device has its `trtol` lowered from 7 to 1 when the analysis starts, and the log says "Reducing trtol to 1 for xspice 'A' devices". A `.option trtol=7` line is overridden. Only the control variable `xtrtol` sets it. The same deck without XSPICE devices but with `trtol=1` gave exactly the 3,113 points.

Every deck of the loop bench with the logic now sets `set xtrtol=7` before its transient, and its log says "Override trtol to 7". This keeps one truncation rule in every deck that feeds another, since the tank decks have no XSPICE device and run at the default of 7. The 8 ns run then took 2,051 points again, and the loop deck's CPU fell to that of the deck without the logic.

This is the time-step train that earlier runs blamed on the dac bridges of static code lines. Holding the static lines from sources is still done, since a line that does not move needs no bridge.
