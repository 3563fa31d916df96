# pgate pulled down on wake

In the wake testbench at tt (coarse 25, tail code 4, schematic) pgate fell from 0.605 to 0.542 V when en rose and was still 5 mV low 54 ns later. Every PMOS leg followed it, so ib_vco rose from 0.45 to 0.97 V and relaxed over tens of nanoseconds, vpin was pushed 88 mV high, and neither the tail current nor vpin settled within the 150 ns of the run.

In standby the legs' drains sit at vdd behind their open switches. When en rises they fall to their loads, and the channel charge of about 120 µm of leg gates at L = 1 µm is drawn from pgate. Only the 10 µA fold restored it, about 0.1 mS against 1.5 pF with the 0.6 pF decoupling capacitor that was meant to hold it.

We kept the drain switches, so that the legs keep their gate node, and added a switched fold of 40 µA with a matching diode half at the same 2.5 µA/µm. pgate keeps its level and its conductance is five times higher while en is high, and the standby draw does not change. The decoupling capacitor was removed. The same deck at tail code 0 then showed pgate dipping to 0.51 V and back within 1 mV about 15 ns after the edge, with the tail current following it.
