# Phase node has no operating point

The first version stamped `I(ph) <+ V(ph) - ph0` under `analysis("static")` and `ddt(V(ph)) - fdiv` otherwise. ngspice sets the static flag for `op` but not for the operating point that precedes `tran` (MODETRANOP), so that operating point saw a node with no conductance. ngspice reported a singular matrix at `n1#ph`, gmin and source stepping failed, and the transient began from an arbitrary phase (1500 cycles in one run).

The model now selects on `$abstime`, which ngspice passes as 0 outside the transient. With `$abstime = 0` the node is tied to 0 V, and in every transient step it sees the `ddt` term and the frequency only. The node holds the phase advance since t = 0 and ph0 is added at the output, so a run with `uic` (node at 0 V) and a run with an operating point start from the same phase.
