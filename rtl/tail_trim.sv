// Steps the oscillator tail code until the amplitude detector reads inside its window.
module tail_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,         // full search from start_code
    input  logic       nudge,         // one reading, at most one step, taken on this edge
    input  logic       restore,       // load restore_code
    input  logic [3:0] restore_code,
    input  logic [3:0] start_code,
    input  logic       amp_low,       // synchronised
    input  logic       amp_high,
    output logic [3:0] tail,
    output logic       step_up,       // with nudge, the code moves on this edge
    output logic       step_down,
    output logic       done,
    output logic       fail
);

    localparam int unsigned SettleCycles = 64;   // amplitude detector after a step

    logic       busy;
    logic       moved;
    logic       moved_up;
    logic [6:0] timer;
    logic       want_up;
    logic       want_down;

    assign want_down = amp_high;
    assign want_up   = amp_low && !amp_high;
    assign step_up   = nudge && want_up && tail != 4'd15;
    assign step_down = nudge && want_down && tail != 4'd0;

    // A reversal means one code reads low and the next reads high, so no code
    // fits the window and the search fails.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy     <= 1'b0;
            moved    <= 1'b0;
            moved_up <= 1'b0;
            timer    <= '0;
            tail     <= '0;
            done     <= 1'b0;
            fail     <= 1'b0;
        end else begin
            done <= 1'b0;
            fail <= 1'b0;
            if (start) begin
                busy  <= 1'b1;
                moved <= 1'b0;
                tail  <= start_code;
                timer <= 7'(SettleCycles);
            end else if (restore) begin
                busy <= 1'b0;
                tail <= restore_code;
            end else if (nudge) begin
                busy <= 1'b0;
                done <= 1'b1;
                if (step_up)   tail <= tail + 4'd1;
                if (step_down) tail <= tail - 4'd1;
            end else if (busy && timer != '0) begin
                timer <= timer - 7'd1;
            end else if (busy) begin
                if (!want_up && !want_down) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end else if ((moved && moved_up != want_up)
                             || (want_up && tail == 4'd15) || (want_down && tail == 4'd0)) begin
                    busy <= 1'b0;
                    fail <= 1'b1;
                end else begin
                    tail     <= want_up ? tail + 4'd1 : tail - 4'd1;
                    moved    <= 1'b1;
                    moved_up <= want_up;
                    timer    <= 7'(SettleCycles);
                end
            end
        end
    end

endmodule
