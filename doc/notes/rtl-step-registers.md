# Step registers without a write port

The three gear step registers first had only a reset branch in their `always_ff` block. Verilator accepted this, but `read_slang` in Yosys stopped with "simple if-else pattern expected in modeling an asynchronous load on a flip-flop". We added an `else` branch that assigns each register to itself. Yosys now maps them to constants, which is correct until a write port is added.
