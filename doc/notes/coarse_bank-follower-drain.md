# Pinning follower drain to source above 1.26 V

With the pinning followers' drains on vdd, an off cell's follower sees vdd minus the node minimum. The node minimum is pinned within a few tens of millivolts of ground and can dip just below it, so at the fast corner (1.26 V) drain to source exceeds 1.26 V. An on cell is worse, because the switch's drop makes both floating nodes swing about ±20 mV around ground.

Each cell now powers its followers' drains from an sg13g2_inv_1 on the gate rail, driven by the cell's own enable. An off cell holds the drains at the rail (about 0.1 V to 0.2 V below vdd), and an on cell holds them at ground, so the followers carry no current and see nothing across them while their nodes are grounded. The follower's average current is only the bleed current, so the inverter adds no measurable drop.

The inverter was later replaced. It hung on the 5 kΩ gate rail, which drooped whenever a cell turned off and its followers pumped the floating nodes up, so the restore took about 100 ns. The drains now sit on a supply of their own (`fol`), an NMOS source follower from vdd whose gate is `en`. It settles about a threshold below vdd (0.53 V at slow to 0.63 V at fast), which keeps drain to source under 1.26 V with the node just below ground, and it is off in standby. The followers stay connected while a cell is on and feed its weak pull-downs (see the note on the coarse bank restore).
