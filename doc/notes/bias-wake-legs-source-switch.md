# vpin after wake: every leg switched at its source

After the pinning leg alone (design note "vpin after wake: pinning leg switched at its source"), we switched the replica, divider, converter and buffer legs at their sources as well, each with a switch three to four times wider than its drain switch and the leg widened by 5 to 7% to make up the switch's drop. The amplitude detector's leg, switched by amp_en, and the boost diode half were left as they were. At the operating point at tt (en high, no oscillation) the replica leg then carried 80.9 µA against 81.7 µA at 33.6 µm, so it was set to 34 µm for the wake run.

With the coarse bank's en held high and the tail off at tt, pgate no longer dipped but rose by about 100 mV (to 0.71 V) and came back over about 19 ns, because every leg's source now pushes it up. vpin fell by 26 mV and came back within 0.5 mV after 20.8 ns, against 18.7 ns with every leg switched at its drain and 11.4 ns with the pinning leg alone at its source.

The two kinds of switching pull pgate in opposite directions, and their balance depends on which legs move and by how much, so it cannot be set to hold at every corner. The change was not kept, and the legs stay switched at their drains.
