# Tank testbenches stop under KLU

With `.option klu` the tank testbench stopped at its first time step (timestep too small at 42 fs, trouble with node iref) at tt, coarse 25, tail code 0, schematic. A 20 fF wire load on iref did not help. The same deck without KLU runs, and the wake testbench, which holds the bias, the core, the coil and the coarse bank but not the fine and prop banks or the dividers, runs with KLU.

The coarse bank restore testbench, which holds the same tank and loads as the tank testbench, now stops in the same way at tt, schematic, in both of its runs (timestep too small at 42 fs, trouble with node iref). It held `.option klu` from the start and met this in its first run after the bias gained its amplitude detector leg and the core its 72-unit tail base. Without KLU it runs, so it now uses the default solver as well. The wake testbench still runs with KLU at tt with the new bias and core.

We did not find the cause in the time we had, so both decks run with the default solver and cost about a quarter more CPU than they would with KLU.
