# d_cosim lost a folder name with capitals

A whole CI run in a fresh clone under `/tmp/tmp.8eoozWkrnE` failed the loop bench at tt: every deck with the logic stopped on "Unable to open input file", naming `/tmp/tmp.8eoozwkrne/.../pll_loop.vvp`. ngspice lowercases the model card, quoted strings included, so the absolute path given to `sim_args` of d_cosim no longer named the compiled file. Earlier runs happened to sit in folders without capitals.

The model card now gives the file name alone (`sim_args=["pll_loop.vvp"]`), and every deck runs in the folder that holds its compiled logic, which `bench/decks.py` already does. A deck with the logic in `/tmp/CapsTest/Deck` then ran without the error. The `.include` lines and `pre_osdi` keep their absolute paths, which ngspice leaves as written.
