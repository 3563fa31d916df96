// Reset leaves every output known and at its preset.
`timescale 1ps / 1ps

module tb_reset;
`include "loop_harness.svh"

    initial begin
        fine_preset   = 8'd77;
        frac_preset   = 8'd0;
        coarse_preset = 6'd22;
        tail_preset   = 3'd5;
        gear          = 2'd1;
        #1 rst_n = 1'b0;

        // DURING RESET
        repeat (3) @(posedge ref_clk);
        #10;
        check_known("during reset");
        if (fine !== 8'd77)            fail($sformatf("fine %0d in reset", fine));
        if (clk_logic !== 1'b0)        fail("clk_logic runs in reset");
        if (therm !== 15'b000_0000_0001_1111) fail($sformatf("therm %b", therm));
        if (bin !== 2'd2)              fail($sformatf("bin %0d", bin));
        if (tail !== 3'd5)             fail($sformatf("tail %0d", tail));
        if (sel_low !== 1'b1 || sel_acq !== 1'b0) fail("gear select in middle gear");

        // AFTER RELEASE
        #(RefPeriod / 4) rst_n = 1'b1;
        repeat (40) begin
            @(negedge ref_clk);
            check_known("after release");
            if (fine !== 8'd77) fail($sformatf("fine %0d moved with neutral input", fine));
            up = ~up;
        end

        // ASYNCHRONOUS ASSERTION
        fine_preset = 8'd12;
        #1234 rst_n = 1'b0;
        #1;
        check_known("after asynchronous reset");
        if (fine !== 8'd12) fail($sformatf("fine %0d right after reset", fine));
        if (clk_logic !== 1'b0) fail("clk_logic not cleared by reset");

        finish_test();
    end
endmodule
