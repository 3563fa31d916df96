# Logic power: the whole netlist on transistors was not kept

The power bench first ran the synthesised `pll_control` as one ngspice deck of kit cells at tt: 5,526 cells from Yosys with the typical Liberty (646 of them `sg13g2_dfrbpq_1`), 608 buffers added so that no net drives more than the Liberty's default fanout of 8, about 54,000 transistors in all. Every flop's two latches were loaded with `.ic` from the gate-level run of the same netlist, and the inputs were replayed through kit buffers from that run's record.

The deck did not get far. With KLU the operating point found its first matrix singular and was still in dynamic gmin stepping after 10 CPU-minutes, holding 4.3 GB. With `uic` instead, the transient had covered 5 ps after 2 CPU-minutes. A window of a few hundred nanoseconds of lock would have taken hours, against a budget of about 5 CPU-minutes for the whole bench.

We kept the kit's transistor netlists but moved them into a characterisation deck. One deck at the corner holds a test instance of every cell type that the netlist uses, one for each input pin, on its own supply. Each is driven by a kit buffer with the other pins at levels under which the output follows that pin, and loaded with 5 fF. Flops get two clock-only instances, with D held low and high, and one whose Q toggles on every clock edge. The deck gives each type's energy per output toggle with the 5 fF taken back out, each flop type's energy per clock cycle, and leakage. The bench then adds, over the gate-level run's toggles of every net, the cell's own energy and CV²/2 of the net's load (the Liberty's pin capacitances and its wire-load model for the netlist's area). The deck takes about 0.4 CPU-minutes at tt. It gives `sg13g2_dfrbpq_1` about 19.5 fJ a clock cycle with D low or high, where the typical Liberty's internal power for the clock pin adds up to 32 fJ a cycle (D and Q high, fastest slew), so the flops' clock share may be low by up to that ratio.

What this leaves out:

- Glitches. The gate-level run is zero-delay, so a net toggles at most once for each change of its inputs.
- Internal energy of input toggles that do not move a cell's output, and the dependence of a cell's energy on the input slew and on its real load.
- The flow's own clock tree and wires. The buffer trees and the wire-load model stand in for them until the flow's netlist is simulated.

The logic's own model of the oscillator (the logic bench's tables at tt) has a swing table that rises linearly with the tail code, and in the gate-level run the logic chose tail code 7 from it. The analog decks take the tail code from the tail search against the transistor amplitude detector instead, as the loop bench does.
