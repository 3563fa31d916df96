// Every pll_control output is 0 or 1 in reset and after enable rises.
`timescale 1ps / 1ps

module tb_control_reset;

    localparam int RefPeriod = 6666;    // 150 MHz
    localparam int DivPeriod = 13100;   // div64 a little above its lock rate
    localparam int SpiHalf   = 100000;  // 5 MHz sclk

    logic        ref_clk = 1'b0;
    logic        div64 = 1'b0;
    logic        enable;
    logic        stby = 1'b0;
    logic        up = 1'b0;
    logic        amp_low = 1'b0;
    logic        amp_high = 1'b0;
    logic        spi_sclk = 1'b0;
    logic        spi_csn = 1'b1;
    logic        spi_mosi = 1'b0;

    logic        spi_miso;
    `include "control_outputs.svh"

    int unknowns = 0;
    int checks = 0;

    always #(RefPeriod / 2) ref_clk = ~ref_clk;
    always #(DivPeriod / 2) div64 = ~div64;

    pll_control dut (.*);

    task automatic check_outputs();
        logic [39:0] outputs;
        outputs = {spi_miso, clk_logic, fine, therm, bin, tail, sel_low, sel_acq, div_preset,
                   bias_en, tail_en, bank_en, amp_en, lock, error};
        checks++;
        for (int k = 0; k < 40; k++)
            if ($isunknown(outputs[k])) unknowns++;
    endtask

    task automatic spi_frame(input logic [23:0] frame);
        spi_csn = 1'b0;
        #SpiHalf;
        for (int k = 23; k >= 0; k--) begin
            spi_mosi = frame[k];
            #SpiHalf spi_sclk = 1'b1;
            #SpiHalf spi_sclk = 1'b0;
        end
        #SpiHalf spi_csn = 1'b1;
    endtask

    // decisions that change after each reference rising edge
    int seed = 7;

    always @(posedge ref_clk) #(RefPeriod / 5) up <= $random(seed);

    // IN RESET
    initial begin
        #1 enable = 1'b0;
        repeat (20) begin
            @(negedge ref_clk);
            check_outputs();
        end

        // AFTER ENABLE
        #(RefPeriod / 3) enable = 1'b1;
        fork
            repeat (2600) begin
                @(negedge ref_clk);
                check_outputs();
            end
            begin
                spi_frame({1'b1, 7'h09, 16'd40});
                spi_frame({1'b0, 7'h00, 16'd0});
                spi_frame({1'b1, 7'h10, 16'd20});
            end
            begin
                repeat (1400) @(posedge ref_clk);
                stby = 1'b1;
                repeat (800) @(posedge ref_clk);
                stby = 1'b0;
            end
        join

        // ASYNCHRONOUS ASSERTION
        #1234 enable = 1'b0;
        #1 check_outputs();
        repeat (20) begin
            @(negedge ref_clk);
            check_outputs();
        end

        $display("checks = %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
