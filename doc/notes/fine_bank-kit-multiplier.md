# Fine and proportional banks: each bit's varactors as one kit device with its multiplier

The fingered cells of "Fine and proportional banks: parallel copies as fingers, not kept" changed the varactor itself, since the RF model card scales its fringe and its charge length with the finger number. The kit's `sg13_lv_nmos` takes a multiplier of its own (`m`, passed to the PSP device as `mult`), which is exactly the parallel sum of identical devices. It is a parameter of the kit's subcircuit rather than ngspice's subcircuit multiplier, so it does not depend on the order in which the cells are defined, the trap met with `m` on a subcircuit of our own.

We therefore keep every unit's MIM capacitors and bias resistors as repeated instances and join each bit's gate nodes, which is exact by symmetry, and the bit's varactor pair becomes one kit device with `m` equal to its unit count. The fine bank goes from 76 varactors to 16 and the proportional bank from 20 to 8. No `m` stands on a subcircuit of our own.

## Check

`tests/test_bank_copies.py` runs both banks alone at their operating point at tt, tank nodes at vdd and driven in antiphase at 4.8 GHz, at every fine code from 0 to 255 and every state of the four proportional lines, with the kit loaded before the bank's cells as in signoff's netlist. The merged banks and the copies (kept as `tests/cases/fine_bank_copies.sp` and `prop_bank_copies.sp`) agree to the solver's last digit, and the test holds them within 0.01 aF. A scratch deck of sixteen eight-LSB cells against one cell with `m=16` read 24.32778 and 15.85194 fF at control 0 and 1.2 V in both forms (ngspice 45, tt, schematic).

The test needs about 50 CPU-seconds, almost all of it on the copies.
