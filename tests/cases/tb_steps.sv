// Acquisition and middle gear step sizes, in both directions.
`timescale 1ps / 1ps

module tb_steps;
`include "loop_harness.svh"

    real average;
    logic [7:0] previous;

    initial begin
        // ACQUISITION
        gear        = 2'd0;
        fine_preset = 8'd100;
        #1 restart();
        if (sel_acq !== 1'b1 || sel_low !== 1'b0) fail("gear select in acquisition");
        settle();

        previous = fine;
        repeat (10) begin
            send_pair(1'b1, 1'b1);
        end
        settle();
        if (fine !== 8'd140) fail($sformatf("10 up pairs gave %0d, expected 140", fine));

        // every pair moves the code by 4 once the pipeline is full
        send_pair(1'b0, 1'b0);
        send_pair(1'b0, 1'b0);
        send_pair(1'b0, 1'b0);
        previous = fine;
        repeat (6) begin
            send_pair(1'b0, 1'b0);
            if (fine !== previous - 8'd4)
                fail($sformatf("down pair took %0d to %0d", previous, fine));
            previous = fine;
        end
        settle();
        if (fine !== 8'd104) fail($sformatf("9 down pairs gave %0d, expected 104", fine));

        // MIDDLE
        gear        = 2'd1;
        fine_preset = 8'd50;
        restart();
        if (sel_acq !== 1'b0 || sel_low !== 1'b1) fail("gear select in middle gear");
        send_ups(16);
        settle();
        average_fine(64, average);
        if (average != 52.0) fail($sformatf("16 ups in middle gear gave %f, expected 52", average));
        send_downs(28);
        settle();
        average_fine(64, average);
        if (average != 48.5) fail($sformatf("28 downs in middle gear gave %f, expected 48.5", average));

        finish_test();
    end
endmodule
