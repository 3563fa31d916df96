# cml_to_cmos duty cycle

The first converter fed the mirror-loaded amplifier output straight into a sized inverter. The duty cycle at 2.4 GHz was 0.48 at tt but 0.31 to 0.43 at the slow corner (0.31 with 0.35 V of tank swing at 5.2 GHz), because the amplifier output's DC level moves against the inverter's trip point with process, supply and temperature.

The amplifier output is now AC-coupled through 50 fF of cap_cmim into an inverter held at its own trip point by 50 kohm of rppd from its output. With this the slow corner gave 0.486 at 4.8 GHz and 0.484 at 5.2 GHz with 0.35 V (a two-case divider_tb run).
