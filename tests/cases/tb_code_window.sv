// Code-window limits at known points, with margin, swapped trims and extrapolation.
`timescale 1ns / 1ps

module tb_code_window;

    logic              clk = 1'b0;
    logic              rst_n;
    logic              start = 1'b0;
    logic [5:0]        coarse;
    logic [7:0]        fine;
    logic [7:0]        step_b0 = 8'd80;
    logic [7:0]        step_b1 = 8'd80;
    logic [7:0]        step_cell = 8'd80;
    logic signed [7:0] temperature;
    logic signed [7:0] trim_low;
    logic signed [7:0] trim_high;
    logic [13:0]       slow_low;
    logic [13:0]       fast_low;
    logic [13:0]       slow_high;
    logic [13:0]       fast_high;
    logic [7:0]        margin;
    logic              checked;
    logic              in_window;

    int errors = 0;

    always #5 clk = ~clk;

    code_window dut (.*);

    task automatic check(input logic [5:0] code_coarse, input logic [7:0] code_fine,
                         input logic expected, input string label);
        coarse = code_coarse;
        fine   = code_fine;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (12) @(negedge clk);
        if (checked !== 1'b1)
            fail({label, ": no answer"});
        else if (in_window !== expected)
            fail($sformatf("%s: coarse %0d fine %0d gives %b", label, code_coarse, code_fine, in_window));
    endtask

    task automatic fail(input string message);
        errors++;
        $display("FAIL: %s", message);
    endtask

    // With a step of 80 a code sits at (63 - coarse) * 80 + fine. The 147 MHz
    // limit runs from 1840 at T1 to 2640 at T2, the 153 MHz limit from 3440 to
    // 4240, so half way both have moved by 400.
    initial begin
        #1 rst_n = 1'b0;
        #20 rst_n = 1'b1;
        trim_low    = 8'sd0;
        trim_high   = 8'sd100;
        temperature = 8'sd50;
        slow_low    = {6'd40, 8'd0};
        slow_high   = {6'd30, 8'd0};
        fast_low    = {6'd20, 8'd0};
        fast_high   = {6'd10, 8'd0};
        margin      = 8'd0;

        // HALF WAY, NO MARGIN
        check(6'd35, 8'd0, 1'b1, "slow limit 2240");
        check(6'd36, 8'd79, 1'b0, "one below the slow limit");
        check(6'd15, 8'd0, 1'b1, "fast limit 3840");
        check(6'd15, 8'd1, 1'b0, "one above the fast limit");

        // MARGIN
        margin = 8'd5;
        check(6'd36, 8'd75, 1'b1, "slow limit less the margin");
        check(6'd36, 8'd74, 1'b0, "below the margin");
        check(6'd15, 8'd5, 1'b1, "fast limit plus the margin");
        check(6'd15, 8'd6, 1'b0, "above the margin");
        margin = 8'd0;

        // TRIMS GIVEN IN THE OTHER ORDER
        trim_low  = 8'sd100;
        trim_high = 8'sd0;
        slow_low  = {6'd30, 8'd0};
        slow_high = {6'd40, 8'd0};
        fast_low  = {6'd10, 8'd0};
        fast_high = {6'd20, 8'd0};
        check(6'd35, 8'd0, 1'b1, "swapped, slow limit");
        check(6'd36, 8'd79, 1'b0, "swapped, below");
        check(6'd15, 8'd1, 1'b0, "swapped, above");

        // EXTRAPOLATION TO 120 C
        // The slow limit moves to 1840 + 800 * 1.2 = 2800.
        trim_low    = 8'sd0;
        trim_high   = 8'sd100;
        temperature = 8'sd120;
        slow_low    = {6'd40, 8'd0};
        slow_high   = {6'd30, 8'd0};
        fast_low    = {6'd20, 8'd0};
        fast_high   = {6'd10, 8'd0};
        check(6'd28, 8'd0, 1'b1, "extrapolated slow limit");
        check(6'd29, 8'd79, 1'b0, "below the extrapolated limit");

        // EQUAL TRIM TEMPERATURES USE T1
        trim_high = 8'sd0;
        check(6'd40, 8'd0, 1'b1, "T1 slow limit");
        check(6'd41, 8'd79, 1'b0, "below the T1 slow limit");
        check(6'd20, 8'd0, 1'b1, "T1 fast limit");
        check(6'd20, 8'd1, 1'b0, "above the T1 fast limit");

        // STEPS OF EACH KIND
        // With b0 70, b1 75 and a cell 90, coarse 40 sits at 12 * 70 + 6 * 75 + 5 * 90 = 1740 and coarse 20 at
        // 3265. Coarse 41 is one b0 step below 40, and coarse 21 one b0 step below 20.
        step_b0   = 8'd70;
        step_b1   = 8'd75;
        step_cell = 8'd90;
        check(6'd41, 8'd70, 1'b1, "kinds, slow limit");
        check(6'd41, 8'd69, 1'b0, "kinds, below the slow limit");
        check(6'd39, 8'd0, 1'b1, "kinds, a cell step above the slow limit");
        check(6'd21, 8'd70, 1'b1, "kinds, fast limit");
        check(6'd21, 8'd71, 1'b0, "kinds, above the fast limit");

        if (errors == 0) $display("PASS");
        else             $display("FAIL: %0d errors", errors);
        $finish;
    end

endmodule
