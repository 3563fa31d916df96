// Hold freezes the integrator at the preset.
`timescale 1ps / 1ps

module tb_hold;
`include "loop_harness.svh"

    real average;

    initial begin
        gear        = 2'd0;
        hold        = 1'b1;
        fine_preset = 8'd200;
        frac_preset = 8'd0;
        #1 restart();
        repeat (50) begin
            send_pair(1'b1, 1'b1);
            if (fine !== 8'd200) fail($sformatf("fine %0d under hold with ups", fine));
        end
        repeat (50) begin
            send_pair(1'b0, 1'b0);
            if (fine !== 8'd200) fail($sformatf("fine %0d under hold with downs", fine));
        end

        // the modulator keeps running under hold, so a preset fraction still dithers
        gear        = 2'd2;
        frac_preset = 8'd128;
        restart();
        send_downs(200);
        settle();
        average_fine(256, average);
        if (average != 200.5) fail($sformatf("average %f under hold, expected 200.5", average));

        // release
        hold = 1'b0;
        gear = 2'd0;
        send_ups(10);
        settle();
        average_fine(256, average);
        if (average != 220.5) fail($sformatf("average %f after release, expected 220.5", average));

        finish_test();
    end
endmodule
