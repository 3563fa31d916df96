// Band search against a div64 whose rate follows the codes, inside the band, at both ends, out of reach and with stops.
`timescale 1ps / 1ps

module tb_band_search;

    localparam int  LogicPeriod = 13332;   // 75 MHz
    localparam real CoarseStep  = 0.01;    // relative rate per coarse code, coarse up is slower
    localparam real FineStep    = 0.0001;  // per fine LSB

    logic        clk = 1'b0;
    logic        div64 = 1'b0;
    logic        rst_n;
    logic        start = 1'b0;
    logic        run = 1'b0;
    logic [10:0] length = 11'd512;
    logic        count_ready;
    logic        count_done;
    logic        count_discarded;
    logic        spoil = 1'b0;
    logic [11:0] count;
    logic [10:0] count_length;
    logic        count_start;
    logic        request;
    logic        acknowledge;
    logic [11:0] count_async;
    logic [5:0]  coarse;
    logic [7:0]  fine;
    logic        done;
    logic        fail;
    real         centre;                   // coarse code where the rate equals the target
    logic        running = 1'b1;

    int errors = 0;
    int discards = 0;

    always @(posedge count_discarded) discards++;

    always #(LogicPeriod / 2) clk = ~clk;

    // div64 at the logic rate times the relative rate of the present codes
    always begin
        real rate;
        rate = 1.0 + CoarseStep * (centre - coarse) + FineStep * (real'(fine) - 128.0);
        #(LogicPeriod / rate / 2.0);
        if (running) div64 = ~div64;
    end

    count_window window (
        .clk          (clk),
        .rst_n        (rst_n),
        .start        (count_start),
        .spoil        (spoil),
        .length       (length),
        .ready        (count_ready),
        .done         (count_done),
        .discarded    (count_discarded),
        .count        (count),
        .count_length (count_length),
        .request      (request),
        .acknowledge  (acknowledge),
        .count_async  (count_async)
    );

    div64_counter counter (
        .div64       (div64),
        .rst_n       (rst_n),
        .request     (request),
        .acknowledge (acknowledge),
        .count       (count_async)
    );

    band_search search (
        .clk         (clk),
        .rst_n       (rst_n),
        .start       (start),
        .run         (run),
        .target      (count_length),
        .count_ready (count_ready),
        .count_done  (count_done),
        .count_discarded (count_discarded),
        .count       (count),
        .count_start (count_start),
        .coarse      (coarse),
        .fine        (fine),
        .done        (done),
        .fail        (fail)
    );

    task automatic report(input string message);
        errors++;
        $display("FAIL: %s", message);
    endtask

    task automatic search_at(input real where, input logic expect_fail, input int expected,
                             input string label);
        centre = where;
        run    = 1'b1;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        fork : wait_end
            @(posedge done) disable wait_end;
            @(posedge fail) disable wait_end;
            begin
                repeat (10000) @(negedge clk);
                disable wait_end;
            end
        join
        @(negedge clk);
        if (expect_fail) begin
            if (!fail) report($sformatf("%s: no failure, coarse %0d", label, coarse));
        end else if (!done) begin
            report({label, ": no result"});
        end else if (coarse !== 6'(expected) || fine !== 8'd128) begin
            report($sformatf("%s: coarse %0d fine %0d, expected %0d", label, coarse, fine, expected));
        end
        run = 1'b0;
        repeat (4) @(negedge clk);
    endtask

    initial begin
        centre = 30.5;
        #1 rst_n = 1'b0;
        #(4 * LogicPeriod) rst_n = 1'b1;

        // INSIDE THE BAND
        search_at(30.5, 1'b0, 30, "between 30 and 31");
        search_at(5.5, 1'b0, 5, "between 5 and 6");
        search_at(47.5, 1'b0, 47, "between 47 and 48");

        // END CODES WITHIN REACH OF THE FINE CODE
        search_at(63.8, 1'b0, 63, "below code 63");
        search_at(-0.8, 1'b0, 0, "above code 0");

        // WINDOWS SPOILED BY STOPS
        // A stop every 1500 cycles spoils about one window in three, which is measured again.
        fork : stops
            forever begin
                repeat (1500) @(negedge clk);
                spoil = 1'b1;
                @(negedge clk) spoil = 1'b0;
            end
            begin
                search_at(20.5, 1'b0, 20, "between 20 and 21 with stops");
                disable stops;
            end
        join
        spoil = 1'b0;
        if (discards == 0) report("no window was discarded");

        // OUT OF REACH
        search_at(66.0, 1'b1, 0, "far below the band");
        search_at(-3.0, 1'b1, 0, "far above the band");

        // STOPPED OSCILLATOR
        running = 1'b0;
        search_at(30.5, 1'b1, 0, "no div64");

        if (errors == 0) $display("PASS");
        else             $display("FAIL: %0d errors", errors);
        $finish;
    end

endmodule
