// Outputs of pll_control that every testbench of it watches.
    logic        clk_logic;
    logic [7:0]  fine;
    logic [14:0] therm;
    logic [1:0]  bin;
    logic [3:0]  tail;
    logic        sel_low;
    logic        sel_acq;
    logic        div_preset;
    logic        bias_en;
    logic        tail_en;
    logic        bank_en;
    logic        amp_en;
    logic        lock;
    logic        error;
