// The div64 count over a window, at lock rate, 1% fast, 5% slow, with div64 stopped and spoiled by a stop.
`timescale 1ps / 1ps

module tb_count_window;

    localparam int LogicPeriod = 13332;   // 75 MHz

    logic        clk = 1'b0;
    logic        div64 = 1'b0;
    logic        rst_n;
    logic        start = 1'b0;
    logic        spoil = 1'b0;
    logic        discarded;
    logic [10:0] length;
    logic        ready;
    logic        done;
    logic [11:0] count;
    logic [10:0] count_length;
    logic        request;
    logic        acknowledge;
    logic [11:0] count_async;
    real         div_period = LogicPeriod;
    logic        div_running = 1'b1;

    int errors = 0;

    always #(LogicPeriod / 2) clk = ~clk;

    always begin
        #(div_period / 2.0);
        if (div_running) div64 = ~div64;
    end

    count_window window (.*);

    div64_counter counter (
        .div64       (div64),
        .rst_n       (rst_n),
        .request     (request),
        .acknowledge (acknowledge),
        .count       (count_async)
    );

    task automatic fail(input string message);
        errors++;
        $display("FAIL: %s", message);
    endtask

    task automatic measure(input int cycles, input int low, input int high, input string label);
        length = 11'(cycles);
        wait (ready);
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        length = 11'd0;
        @(posedge done);
        @(negedge clk);
        if (count_length !== 11'(cycles))
            fail($sformatf("%s: window length %0d", label, count_length));
        if (count < 12'(low) || count > 12'(high))
            fail($sformatf("%s: count %0d outside %0d..%0d", label, count, low, high));
    endtask

    initial begin
        #1 rst_n = 1'b0;
        #(4 * LogicPeriod) rst_n = 1'b1;

        // LOCK RATE
        measure(512, 511, 513, "512 at lock");
        measure(128, 127, 129, "128 at lock");
        measure(1024, 1023, 1025, "1024 at lock");

        // 1% FAST AND 5% SLOW
        div_period = LogicPeriod / 1.01;
        measure(512, 516, 518, "512 at 1% fast");
        div_period = LogicPeriod / 0.95;
        measure(1024, 971, 974, "1024 at 5% slow");

        // STOPPED OSCILLATOR
        div_running = 1'b0;
        measure(256, 0, 0, "stopped");

        // RUNNING AGAIN
        div_running = 1'b1;
        div_period  = LogicPeriod;
        measure(256, 255, 257, "restarted");

        // SPOILED BY A STOP
        // The window closes early and reports discarded, never done.
        length = 11'd512;
        wait (ready);
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (100) @(negedge clk);
        spoil = 1'b1;
        @(negedge clk) spoil = 1'b0;
        fork : spoiled
            begin
                @(posedge done);
                fail("spoiled window gave done");
                disable spoiled;
            end
            begin
                @(posedge discarded);
                disable spoiled;
            end
            begin
                repeat (300) @(negedge clk);
                fail("spoiled window never ended");
                disable spoiled;
            end
        join
        // ready returns after the guard of 4 cycles with the request low
        repeat (5) @(negedge clk);
        if (!ready || request) fail("not ready after the discarded window");
        measure(512, 511, 513, "512 after a discarded window");

        if (errors == 0) $display("PASS");
        else             $display("FAIL: %0d errors", errors);
        $finish;
    end

endmodule
