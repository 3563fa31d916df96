# model: a deck node named dec corrupts the written record

The first model decks named the retimed decision's node `dec`. `save` and `wrdata` accepted it, but its column held zeros and every later column of the record came one place early: `late` showed the decision, `pla` showed `late`, and so on. ngspice's control language reads `dec` as a keyword (the decade sweep of `ac`), so it never named the node. The node is now `decision`, and the record's columns read as the deck's own gates predict (pla parked high and plb low outside the selected gear).
