// Drift table filled from trims, moved by locks and read for the shift and the tail code at hand-computed points.
`timescale 1ns / 1ps

module tb_drift_table;

    logic              clk = 1'b0;
    logic              rst_n;
    logic signed [7:0] temperature = 8'sd25;
    logic              temperature_written = 1'b0;
    logic signed [7:0] trim_low = -8'sd40;
    logic signed [7:0] trim_high = 8'sd125;
    logic [13:0]       slow_low = {6'd40, 8'd0};
    logic [13:0]       fast_low = {6'd20, 8'd0};
    logic [13:0]       slow_high = {6'd30, 8'd0};
    logic [13:0]       fast_high = {6'd10, 8'd0};
    logic [7:0]        step_b0 = 8'd80;
    logic [7:0]        step_b1 = 8'd80;
    logic [7:0]        step_cell = 8'd80;
    logic              sleep = 1'b0;
    logic              learn = 1'b0;
    logic              relevel = 1'b0;
    logic [5:0]        coarse = 6'd25;
    logic [7:0]        fine = 8'd0;
    logic [3:0]        tail = 4'd7;
    logic [3:0]        tail_low = 4'd4;
    logic [3:0]        tail_high = 4'd4;
    logic              tail_trims_written = 1'b0;
    logic [7:0]        tail_step = 8'd70;
    logic              shift_valid;
    logic signed [9:0] predicted_shift;
    logic [3:0]        wake_tail;
    logic              wake_tail_learned;

    int errors = 0;

    always #5 clk = ~clk;

    drift_table dut (.*);

    task automatic fail(input string message);
        errors++;
        $display("FAIL: %s", message);
    endtask

    task automatic pulse_learn(input logic [5:0] code, input logic [7:0] fine_code);
        coarse = code;
        fine = fine_code;
        @(negedge clk) learn = 1'b1;
        @(negedge clk) learn = 1'b0;
        repeat (60) @(negedge clk);
    endtask

    task automatic sleep_at(input logic signed [7:0] celsius);
        temperature = celsius;
        @(negedge clk) sleep = 1'b1;
        @(negedge clk) sleep = 1'b0;
    endtask

    task automatic expect_tail(input logic signed [7:0] celsius, input int code, input bit learned,
                               input string label);
        temperature = celsius;
        #1;
        if (wake_tail !== 4'(code) || wake_tail_learned !== learned)
            fail($sformatf("%s: tail code %0d (learned %0d), expected %0d (%0d)", label, wake_tail,
                           wake_tail_learned, code, learned));
    endtask

    task automatic expect_shift(input logic signed [7:0] celsius, input int expected, input int tolerance,
                                input string label);
        temperature = celsius;
        #1;
        if (shift_valid !== 1'b1)
            fail({label, ": no valid shift"});
        else if ((predicted_shift - expected) > tolerance || (expected - predicted_shift) > tolerance)
            fail($sformatf("%s: shift %0d, expected %0d", label, predicted_shift, expected));
    endtask

    // With a step of 80 the trims sit at 1840 and 3440 at -40 C and at 2640 and 4240 at 125 C, so the mid line
    // rises 800 LSB over 165 C, 4.848 LSB a degree.
    initial begin
        #1 rst_n = 1'b0;
        #20 rst_n = 1'b1;

        // NOTHING TO PREDICT FROM BEFORE A WRITE OR A LOCK
        sleep_at(8'sd25);
        temperature = 8'sd65;
        #1 if (shift_valid !== 1'b0) fail("a shift before any lock");
        pulse_learn(6'd25, 8'd0);
        if (shift_valid !== 1'b0) fail("a shift with the temperature never written");

        // STRAIGHT LINE THROUGH THE TRIMS, MOVED TO THE FIRST LOCK
        temperature_written = 1'b1;
        temperature = 8'sd25;
        pulse_learn(6'd25, 8'd0);
        sleep_at(8'sd25);
        expect_shift(8'sd65, 194, 1, "40 C of warming on the line");
        expect_shift(-8'sd15, -194, 1, "40 C of cooling on the line");
        expect_shift(8'sd25, 0, 0, "no change");
        expect_shift(8'sd125, 485, 1, "100 C of warming within two fine ranges");
        expect_shift(-8'sd90, -315, 1, "below -40 C, the -40 C entry");
        sleep_at(-8'sd40);
        expect_shift(8'sd125, 510, 0, "clamped to two fine ranges");
        sleep_at(8'sd125);
        expect_shift(-8'sd40, -510, 0, "clamped to two fine ranges, cooling");
        expect_shift(8'sd30, -460, 1, "95 C of cooling within two fine ranges");

        // A LOCK NEAR THE LINE MOVES ITS SEGMENT
        // At 65 C the lock sits 30 LSB above the line, (25, 0) plus 224
        temperature = 8'sd65;
        pulse_learn(6'd23, 8'd64);
        sleep_at(8'sd25);
        expect_shift(8'sd65, 224, 1, "learned at 65 C");
        expect_shift(8'sd35, 48, 1, "segment of 20 to 40 C untouched");

        // A SEARCH MOVES THE WHOLE TABLE AT THE NEXT LOCK AND KEEPS ITS SHAPE
        @(negedge clk) relevel = 1'b1;
        @(negedge clk) relevel = 1'b0;
        temperature = 8'sd25;
        pulse_learn(6'd20, 8'd0);
        sleep_at(8'sd25);
        expect_shift(8'sd65, 224, 1, "shape kept after a search");

        // A LOCK MORE THAN TWO FINE RANGES OFF DOES THE SAME
        temperature = 8'sd25;
        pulse_learn(6'd10, 8'd0);
        expect_shift(8'sd65, 224, 1, "shape kept after a far lock");

        // STEPS OF EACH KIND PLACE THE LOCK ON THE SAME LINE
        // Coarse 40 sits at 12 * 70 + 6 * 75 + 5 * 90 = 1740, and one cell step above it coarse 39 at 1830.
        step_b0   = 8'd70;
        step_b1   = 8'd75;
        step_cell = 8'd90;
        @(negedge clk) relevel = 1'b1;
        @(negedge clk) relevel = 1'b0;
        temperature = 8'sd20;
        pulse_learn(6'd40, 8'd0);
        temperature = 8'sd40;
        pulse_learn(6'd39, 8'd0);
        sleep_at(8'sd20);
        expect_shift(8'sd40, 90, 1, "a cell step learned over 20 C");
        expect_tail(8'sd25, 7, 1'b1, "without tail trims, learned at 20 C");
        expect_tail(-8'sd40, 7, 1'b0, "without tail trims, filled with the present code");

        // STAIRCASE OF THE TAIL TRIMS
        // Tail codes 6 at -40 C and 9 at 125 C fill 6, 6, 7, 7, 7, 8, 8, 9, 9, 9 from -40 to 140 C. Three tail steps
        // of 70 leave 800 - 210 = 590 LSB to the fixed-code slope, 3.576 LSB a degree.
        step_b0   = 8'd80;
        step_b1   = 8'd80;
        step_cell = 8'd80;
        tail_low  = 4'd6;
        tail_high = 4'd9;
        tail_trims_written = 1'b1;
        #1 rst_n = 1'b0;
        #20 rst_n = 1'b1;
        temperature = 8'sd25;
        pulse_learn(6'd25, 8'd0);
        sleep_at(8'sd25);
        expect_shift(8'sd65, 213, 1, "40 C of warming with a tail step");
        expect_shift(8'sd0, -89, 1, "25 C of cooling without one");
        expect_tail(8'sd0, 7, 1'b0, "filled at 0 C");
        expect_tail(-8'sd25, 6, 1'b0, "nearest entry -20 C");
        expect_tail(8'sd95, 9, 1'b0, "nearest entry 100 C");
        expect_tail(8'sd30, 7, 1'b1, "learned at 25 C");
        tail = 4'd8;
        temperature = 8'sd65;
        pulse_learn(6'd25, 8'd0);
        expect_tail(8'sd70, 8, 1'b1, "learned at 65 C with code 8");

        if (errors == 0) $display("PASS");
        else             $display("FAIL: %0d errors", errors);
        $finish;
    end

endmodule
