# The logic bench waits on clk_logic while the IP sleeps

With the reference gated in standby, `make logic` stopped on the closed-loop testbench's watchdog (400000 reference cycles) in its case `stby_in_SEARCH`, after `stby_in_RESET`, `stby_in_BIAS` and `stby_in_START` had passed. No figure was printed.

The testbench counts the length of a stby pulse, and the offset of a dip in STANDBY, in edges of the `clk_logic` output. A pulse that puts the IP to sleep stops that clock with stby still high, so the count never ends. The design is right to stop the clock, and the standby testbench checks that no core clock edge comes while asleep.

The fix is in `tests/cases/tb_logic.sv`: count reference edges instead, two for each logic cycle, in `wait_state`, `pulse_in` and `dip_in_standby`. It is not yet applied there, so the logic bench fails until it is. On a copy of the bench with that change every case passed, the standby testbench's included (failures 0, cold lock at worst 65.50 µs, relock at worst 6.35 µs and 925 decisions, tt tables). Relock without drift (`wake_no_drift`) fell from 2.35 to 1.49 µs, the relock after a reference step in lock rose from 57.72 to 58.82 µs, and every other relock moved by 0.21 µs at most. Both the clocking and the testbench's waits changed between the two runs, and we have not traced these differences further.
