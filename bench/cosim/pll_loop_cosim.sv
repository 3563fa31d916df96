// Icarus top level that lets d_cosim run the loop logic inside ngspice.
`timescale 1ps / 1ps

module pll_loop_cosim #(
    parameter int FINE_PRESET   = 128,
    parameter int FRAC_PRESET   = 0,
    parameter int COARSE_PRESET = 32,
    parameter int TAIL_PRESET   = 4,
    parameter int GEAR          = 0,
    parameter int HOLD          = 0,
    parameter int CLOSE_AFTER   = 0,    // reference edges after reset with the loop open
    parameter int HELD          = 0     // d_out bits that the deck drives from sources at their codes
) (
    input  logic [2:0]  d_in,   // ref_clk, up, rst_n
    output logic [31:0] d_out   // see the packing below
);

    logic        clk_logic;
    logic [7:0]  fine;
    logic [14:0] therm;
    logic [1:0]  bin;
    logic [3:0]  tail;
    logic        sel_low;
    logic        sel_acq;

    // OPEN-LOOP START
    // The bench counts the oscillator free-running for a few cycles before the loop acts, so the
    // integral path is held and both gear selects are forced low until CLOSE_AFTER edges have passed.
    logic [15:0] seen;
    logic        closed;

    always @(posedge d_in[2] or negedge d_in[0]) begin
        if (!d_in[0])                 seen <= 16'd0;
        else if (seen < CLOSE_AFTER)  seen <= seen + 16'd1;
    end
    assign closed = seen >= CLOSE_AFTER;

    pll_loop loop (
        .ref_clk       (d_in[2]),
        .up            (d_in[1]),
        .rst_n         (d_in[0]),
        .hold          (HOLD != 0 || !closed),
        .gear          (2'(GEAR)),
        .fine_preset   (8'(FINE_PRESET)),
        .frac_preset   (8'(FRAC_PRESET)),
        .coarse_preset (6'(COARSE_PRESET)),
        .tail_preset   (4'(TAIL_PRESET)),
        .clk_logic     (clk_logic),
        .fine          (fine),
        .therm         (therm),
        .bin           (bin),
        .tail          (tail),
        .sel_low       (sel_low),
        .sel_acq       (sel_acq)
    );

    // OUTPUT PACKING
    // A d_cosim port list takes the bus MSB first, so the deck lists
    // clk_logic sel_acq sel_low tail3..0 b1 b0 th15..th1 f7..f0.
    assign d_out = {clk_logic, sel_acq && closed, sel_low && closed, tail, bin, therm, fine};

    // HELD LINES
    // A deck may hold lines that never move at their codes with sources, to avoid the time steps that a
    // static dac bridge adds. Their values are printed for the bench to compare, and any change is an error.
    logic [31:0] held_value;
    initial begin
        #1;
        held_value = d_out;
        $display("held lines %b", held_value & 32'(HELD));
    end
    always @(d_out)
        if ($time > 1 && ((d_out ^ held_value) & 32'(HELD)) != 0)
            $display("ERROR: a held line moved, d_out %b", d_out);

endmodule
