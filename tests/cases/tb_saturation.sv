// The integrator clamps at both ends of the fine range.
`timescale 1ps / 1ps

module tb_saturation;
`include "loop_harness.svh"

    logic [7:0] previous;
    real average;

    initial begin
        // TOP, ACQUISITION
        gear        = 2'd0;
        fine_preset = 8'd240;
        #1 restart();
        previous = fine;
        repeat (40) begin
            send_pair(1'b1, 1'b1);
            if (fine < previous) fail($sformatf("fine fell from %0d to %0d on ups", previous, fine));
            previous = fine;
        end
        if (fine !== 8'd255) fail($sformatf("top clamp at %0d", fine));
        // the clamp is 255 + 255/256, so one down pair leaves 251 + 255/256
        send_downs(2);
        settle();
        average_fine(256, average);
        if (average != 251.99609375)
            fail($sformatf("first down pair from the clamp gave %f", average));

        // BOTTOM, ACQUISITION
        fine_preset = 8'd10;
        restart();
        previous = fine;
        repeat (40) begin
            send_pair(1'b0, 1'b0);
            if (fine > previous) fail($sformatf("fine rose from %0d to %0d on downs", previous, fine));
            previous = fine;
        end
        if (fine !== 8'd0) fail($sformatf("bottom clamp at %0d", fine));
        send_ups(2);
        settle();
        if (fine !== 8'd4) fail($sformatf("first up pair from the clamp gave %0d", fine));

        // TOP, LOW GEAR: the fraction and the modulator carry must not wrap
        gear        = 2'd2;
        fine_preset = 8'd255;
        frac_preset = 8'd250;
        restart();
        repeat (300) begin
            send_pair(1'b1, 1'b1);
            if (fine !== 8'd255) fail($sformatf("fine %0d at the top in low gear", fine));
        end

        // BOTTOM, LOW GEAR
        fine_preset = 8'd0;
        frac_preset = 8'd3;
        restart();
        repeat (300) begin
            send_pair(1'b0, 1'b0);
            if (fine > 8'd1) fail($sformatf("fine %0d at the bottom in low gear", fine));
        end
        settle();
        repeat (20) begin
            send_pair(1'b1, 1'b0);
            if (fine !== 8'd0) fail($sformatf("fine %0d after the bottom clamp", fine));
        end

        finish_test();
    end
endmodule
