# tspc_div2 preset

The first preset pulled qb and y high and x low. With y high, the stage-3 pull-down (clk and y) conducts on every high clock phase and overpowers the 0.5 um qb pull-up, so the preset only holds while the clock is stopped low. The operating point also showed about 0.1 mA a stage in reset.

The preset now cuts the stage-1 data pull-down with a series NMOS on rst_b and holds x high. Then y evaluates low on every high clock phase and the 0.5 um PMOS keeps qb high, so out stays low with the clock running or stopped in either phase, and a stage draws 0.3 nA in reset (tt operating point). After rst falls, the first rising clk edge takes qb low and out high.
