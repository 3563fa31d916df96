// Runs of equal decisions in the 32-decision windows, against the bound of 8.
`timescale 1ps / 1ps

module tb_windows;

    localparam int LogicPeriod = 13332;   // 75 MHz

    logic        clk = 1'b0;
    logic        rst_n;
    logic        restart = 1'b0;
    logic [1:0]  pair = 2'b01;
    logic [15:0] accumulator = 16'h8000;
    logic        short_done;
    logic [5:0]  short_imbalance;
    logic [15:0] short_mean;
    logic        short_long_run;
    logic        long_done;
    logic [7:0]  long_imbalance;

    int errors = 0;

    always #(LogicPeriod / 2) clk = ~clk;

    decision_windows windows (.*);

    task automatic fail(input string message);
        $display("FAIL: %s", message);
        errors++;
    endtask

    // Decision k of a pattern of runs of length run_up up and run_down down
    function automatic logic decision(input int k, input int run_up, input int run_down);
        return (k % (run_up + run_down)) < run_up;
    endfunction

    // Feeds windows of the pattern and checks the flag of every window after the first, which may hold the run
    // carried from the pattern before.
    task automatic check(input int run_up, input int run_down, input int windows_wanted, input bit flagged,
                         input string label);
        int k = 0;
        int seen = 0;
        int judged = 0;
        while (seen < windows_wanted) begin
            @(negedge clk);
            pair = {decision(k, run_up, run_down), decision(k + 1, run_up, run_down)};
            k += 2;
            @(posedge clk);
            #1;
            if (short_done) begin
                seen++;
                if (seen > 1) begin
                    judged++;
                    if (short_long_run !== flagged)
                        fail($sformatf("%s: window %0d flag %b, wanted %b", label, seen, short_long_run, flagged));
                end
            end
        end
        if (judged == 0) fail($sformatf("%s: no window judged", label));
    endtask

    // Decision k of lead alternating decisions ending down, run up decisions, then alternating from down
    function automatic logic lead_run(input int k, input int lead, input int run);
        if (k < lead)       return logic'((lead - k) % 2 == 0);
        if (k < lead + run) return 1'b1;
        return logic'((k - lead - run) % 2 == 1);
    endfunction

    // Restarts the windows, feeds lead alternating decisions and run up decisions, restarting again in the middle
    // of the run if split is set, then alternates, and checks the flags of the first three windows (bit 0 is the
    // first).
    task automatic after_restart(input int lead, input int run, input bit split, input logic [2:0] wanted,
                                 input string label);
        logic [2:0] flags = '0;
        int         seen = 0;
        int         k = 0;
        @(negedge clk) restart = 1'b1;
        @(negedge clk) restart = 1'b0;
        while (seen < 3) begin
            if (split && k == lead + run / 2) begin
                restart = 1'b1;
                @(negedge clk) restart = 1'b0;
            end
            pair = {lead_run(k, lead, run), lead_run(k + 1, lead, run)};
            k += 2;
            @(posedge clk);
            #1;
            if (short_done) begin
                flags[seen] = short_long_run;
                seen++;
            end
            @(negedge clk);
        end
        if (flags !== wanted) fail($sformatf("%s: window flags %b, wanted %b", label, flags, wanted));
    endtask

    initial begin
        #1 rst_n = 1'b0;
        #(4 * LogicPeriod) rst_n = 1'b1;

        // LOCKED PATTERNS
        check(1, 1, 6, 1'b0, "alternating");
        check(3, 2, 6, 1'b0, "runs of 3 and 2");
        check(8, 8, 6, 1'b0, "runs of 8");
        check(8, 1, 6, 1'b0, "runs of 8 up, 1 down");

        // SLIPS
        check(9, 9, 6, 1'b1, "runs of 9");
        check(13, 13, 6, 1'b1, "runs of 13");
        check(12, 14, 6, 1'b1, "runs of 12 and 14");
        check(3, 2, 6, 1'b0, "runs of 3 and 2 after slips");

        // A RUN ACROSS A WINDOW EDGE COUNTS IN FULL
        // After a restart the windows start on decision 0, so 28 alternating decisions put a run of up decisions
        // across the first edge.
        after_restart(28, 8, 1'b0, 3'b000, "run of 8 across the edge");
        after_restart(28, 10, 1'b0, 3'b010, "run of 10 across the edge");

        // RESTART
        // A run broken by a restart starts again from one
        after_restart(0, 12, 1'b1, 3'b000, "runs of 6 on either side of a restart");
        after_restart(0, 12, 1'b0, 3'b001, "run of 12 from a restart");

        if (errors == 0) $display("PASS");
        else             $display("FAIL: %0d errors", errors);
        $finish;
    end

endmodule
