// Imbalance of the decisions over windows of 32 and 128, long runs of equal decisions, and the mean integral of each short window.
module decision_windows #(
    parameter int unsigned RunBound = 8    // longest run of equal decisions in a locked window
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        restart,
    input  logic [1:0]  pair,
    input  logic [15:0] accumulator,
    output logic        short_done,        // every 32 decisions
    output logic [5:0]  short_imbalance,
    output logic [15:0] short_mean,
    output logic        short_long_run,    // a run above RunBound in the window
    output logic        long_done,         // every 128 decisions
    output logic [7:0]  long_imbalance
);

    logic [3:0]        short_cycles;   // 16 pairs
    logic [5:0]        long_cycles;    // 64 pairs
    logic signed [6:0] short_sum;
    logic signed [8:0] long_sum;
    logic [19:0]       integral_sum;
    logic signed [2:0] pair_value;
    logic signed [6:0] short_next;
    logic signed [8:0] long_next;
    logic [19:0]       integral_next;
    logic              last_decision;
    logic [4:0]        run;
    logic [4:0]        run_early;
    logic [4:0]        run_late;
    logic              run_over;
    logic              run_seen;

    always_comb begin
        case (pair)
            2'b11:   pair_value = 3'sd2;
            2'b00:   pair_value = -3'sd2;
            default: pair_value = 3'sd0;
        endcase
    end

    assign short_next    = short_sum + 7'(pair_value);
    assign long_next     = long_sum + 9'(pair_value);
    assign integral_next = integral_sum + {4'd0, accumulator};

    // RUNS OF EQUAL DECISIONS
    // A run carries over from the previous window. The count stops above the
    // bound, so it cannot wrap.
    assign run_early = (pair[1] == last_decision && run <= 5'(RunBound)) ? run + 5'd1
                     : (pair[1] == last_decision) ? run : 5'd1;
    assign run_late  = (pair[0] != pair[1]) ? 5'd1
                     : (run_early <= 5'(RunBound)) ? run_early + 5'd1 : run_early;
    assign run_over  = (run_early > 5'(RunBound)) || (run_late > 5'(RunBound));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            short_cycles    <= '0;
            long_cycles     <= '0;
            short_sum       <= '0;
            long_sum        <= '0;
            integral_sum    <= '0;
            short_done      <= 1'b0;
            short_imbalance <= '0;
            short_mean      <= '0;
            short_long_run  <= 1'b0;
            last_decision   <= 1'b0;
            run             <= '0;
            run_seen        <= 1'b0;
            long_done       <= 1'b0;
            long_imbalance  <= '0;
        end else if (restart) begin
            short_cycles <= '0;
            long_cycles  <= '0;
            short_sum    <= '0;
            long_sum     <= '0;
            integral_sum <= '0;
            short_done   <= 1'b0;
            long_done    <= 1'b0;
            run          <= '0;
            run_seen     <= 1'b0;
        end else begin
            short_cycles  <= short_cycles + 4'd1;
            long_cycles   <= long_cycles + 6'd1;
            short_done    <= (short_cycles == '1);
            long_done     <= (long_cycles == '1);
            last_decision <= pair[0];
            run           <= run_late;

            if (short_cycles == '1) begin
                short_imbalance <= 6'(short_next < 0 ? -short_next : short_next);
                short_mean      <= integral_next[19:4];
                short_long_run  <= run_seen || run_over;
                short_sum       <= '0;
                integral_sum    <= '0;
                run_seen        <= 1'b0;
            end else begin
                short_sum    <= short_next;
                integral_sum <= integral_next;
                run_seen     <= run_seen || run_over;
            end

            if (long_cycles == '1) begin
                long_imbalance <= 8'(long_next < 0 ? -long_next : long_next);
                long_sum       <= '0;
            end else begin
                long_sum <= long_next;
            end
        end
    end

endmodule
