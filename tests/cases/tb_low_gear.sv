// Low gear moves the fine code one LSB for 256 net up decisions.
`timescale 1ps / 1ps

module tb_low_gear;
`include "loop_harness.svh"

    real average;

    initial begin
        gear        = 2'd2;
        fine_preset = 8'd100;
        frac_preset = 8'd0;
        #1 restart();
        if (sel_low !== 1'b1 || sel_acq !== 1'b0) fail("gear select in low gear");

        settle();
        average_fine(256, average);
        if (average != 100.0) fail($sformatf("start average %f", average));

        // 64 ups put a quarter LSB into the fraction
        send_ups(64);
        settle();
        average_fine(256, average);
        $display("after 64 ups: average fine %f", average);
        if (average != 100.25) fail($sformatf("average %f, expected 100.25", average));

        // 192 more make 256 in all
        send_ups(192);
        settle();
        average_fine(256, average);
        $display("after 256 ups: average fine %f", average);
        if (average != 101.0) fail($sformatf("average %f, expected 101", average));

        // downs cancel ups
        send_ups(100);
        send_downs(228);
        settle();
        average_fine(256, average);
        $display("after 100 ups and 228 downs more: average fine %f", average);
        if (average != 100.5) fail($sformatf("average %f, expected 100.5", average));

        finish_test();
    end
endmodule
