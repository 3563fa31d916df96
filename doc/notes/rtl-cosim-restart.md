# d_cosim runs once per ngspice process

A second `tran` in the same ngspice process does not restart the loop logic. We tried `reset` between the runs, `alterparam` followed by `reset`, no reset at all, and `source` of a second circuit with its own `.vvp` file. Every time, ngspice printed "This VVP simulation has already run and can not be reused", drove every d_cosim output to 0 V for the whole second run and still exited with status 0. The first run was always correct (fine code 128, 140, 160 at 60, 120 and 190 ns with `up` held high in acquisition gear).

The cause is that Icarus runs one simulation per loaded `libvvp`, and ngspice keeps that library loaded for the life of the process.

We therefore run one transient per ngspice process when d_cosim is in the deck. Changes during a run go through `stop when time = ...`, `alter` of a voltage source and `resume`, which work with d_cosim (the logic continues without a restart). A bench that places the logic must fail when its log contains the message above, because the exit status does not show it.
