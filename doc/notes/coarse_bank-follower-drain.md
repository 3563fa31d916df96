# Pinning follower drain to source above 1.26 V

With the pinning followers' drains on vdd, an off cell's follower sees vdd minus the node minimum. The node minimum is pinned within a few tens of millivolts of ground and can dip just below it, so at the fast corner (1.26 V) drain to source exceeds 1.26 V. An on cell is worse, because the switch's drop makes both floating nodes swing about ±20 mV around ground.

Each cell now powers its followers' drains from an sg13g2_inv_1 on the gate rail, driven by the cell's own enable. An off cell holds the drains at the rail (about 0.1 V to 0.2 V below vdd), and an on cell holds them at ground, so the followers carry no current and see nothing across them while their nodes are grounded. The follower's average current is only the bleed current, so the inverter adds no measurable drop.
