# Tank testbench stops under KLU

With `.option klu` the tank testbench stopped at its first time step (timestep too small at 42 fs, trouble with node iref) at tt, coarse 25, tail code 0, schematic. A 20 fF wire load on iref did not help. The same deck without KLU runs, and the wake testbench, which holds the bias, the core, the coil and the coarse bank but not the fine and prop banks or the dividers, runs with KLU.

We did not find the cause in the time we had, so the tank testbench runs with the default solver and costs about a quarter more CPU than it would with KLU.
