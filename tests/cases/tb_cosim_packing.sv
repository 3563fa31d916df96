// Prints the co-simulation wrapper output vector after reset.
`timescale 1ps / 1ps

module tb_cosim_packing;

    logic        ref_clk = 1'b0;
    logic        up = 1'b0;
    logic        rst_n;
    logic [31:0] d_out;

    always #3333 ref_clk = ~ref_clk;

    pll_loop_cosim #(
        .FINE_PRESET   (177),
        .COARSE_PRESET (22),
        .TAIL_PRESET   (5),
        .GEAR          (1)
    ) dut (
        .d_in  ({ref_clk, up, rst_n}),
        .d_out (d_out)
    );

    initial begin
        #1 rst_n = 1'b0;
        #20000;
        $display("d_out %b", d_out);
        $finish;
    end

endmodule
