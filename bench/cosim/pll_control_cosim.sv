// Icarus top level that lets d_cosim run pll_control inside ngspice.
`timescale 1ps / 1ps

module pll_control_cosim (
    input  logic [9:0]  d_in,   // ref_clk enable stby up div64 amp_low amp_high spi_sclk spi_csn spi_mosi
    output logic [26:0] d_out   // see the packing below
);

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
    logic        spi_miso;
    logic [5:0]  coarse;

    // ENABLE
    // The asynchronous resets are edge-sensitive in simulation, so enable goes from unknown to the pin's
    // level 1 ps after time zero.
    logic enable_pin = 1'bx;
    initial #1 enable_pin = d_in[8];
    always @(d_in[8]) if ($time > 0) enable_pin = d_in[8];

    pll_control control (
        .ref_clk          (d_in[9]),
        .enable           (enable_pin),
        .stby             (d_in[7]),
        .up               (d_in[6]),
        .div64            (d_in[5]),
        .amp_low          (d_in[4]),
        .amp_high         (d_in[3]),
        .spi_sclk         (d_in[2]),
        .spi_csn          (d_in[1]),
        .spi_mosi         (d_in[0]),
        .spi_miso         (spi_miso),
        .clk_logic        (clk_logic),
        .fine             (fine),
        .therm            (therm),
        .bin              (bin),
        .tail             (tail),
        .sel_low          (sel_low),
        .sel_acq          (sel_acq),
        .div_preset       (div_preset),
        .bias_en          (bias_en),
        .tail_en          (tail_en),
        .bank_en          (bank_en),
        .amp_en           (amp_en),
        .lock             (lock),
        .error            (error)
    );

    // The model reads the bank as one binary code. Every line changes on the same logic edge, so the code's
    // bits move together.
    always_comb begin
        coarse = 6'(bin);
        for (int k = 0; k < 15; k++) coarse = coarse + (therm[k] ? 6'd4 : 6'd0);
    end

    // OUTPUT PACKING
    // A d_cosim port list takes the bus MSB first, so the deck lists state3..0 lock amp_en div_preset
    // sel_acq sel_low t3..t0 c5..c0 f7..f0. The state is read from inside for the record, and ERROR shows
    // there. Icarus hung inside ngspice with a 34-bit d_out, so the vector must stay within 32 bits.
    assign d_out = {control.state_code, lock, amp_en, div_preset, sel_acq, sel_low, tail, coarse, fine};

endmodule
