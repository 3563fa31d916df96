# Icarus warnings on part selects in always_comb

Icarus 13 printed "sorry: constant selects in always_* processes are not fully supported" for every part select read inside `always_comb`, and "Case unique/unique0 qualities are ignored" for `unique case`. The sensitivity was still correct, but `bench/cosim.py` treats any compiler message as a failure. We moved the part selects into continuous assignments and used plain `case` statements, so the compile is silent.
