// Binary search of the coarse code against the div64 count, with a reach check at the end codes.
module band_search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        run,            // low aborts
    input  logic [10:0] target,         // length of the counted window, the count at lock
    input  logic        count_ready,
    input  logic        count_done,
    input  logic        count_discarded,   // the reference stopped in the window
    input  logic [11:0] count,
    output logic        count_start,
    output logic [5:0]  coarse,
    output logic [7:0]  fine,
    output logic        done,
    output logic        fail
);

    localparam int unsigned SettleCycles = 16;

    typedef enum logic [2:0] {IDLE, SETTLE, MEASURE, ANSWER, REACH_SETTLE, REACH_MEASURE, REACH_ANSWER}
        phase_t;

    phase_t     phase;
    logic [2:0] bit_index;
    logic [4:0] timer;
    logic       too_fast;
    logic       too_slow;

    // coarse up lowers the frequency
    assign too_fast = count > {1'b0, target};
    assign too_slow = count < {1'b0, target};

    assign count_start = count_ready && (phase == MEASURE || phase == REACH_MEASURE);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase     <= IDLE;
            bit_index <= '0;
            timer     <= '0;
            coarse    <= 6'd32;
            fine      <= 8'd128;
            done      <= 1'b0;
            fail      <= 1'b0;
        end else begin
            done <= 1'b0;
            fail <= 1'b0;
            if (!run) begin
                phase <= IDLE;
            end else begin
                case (phase)
                    IDLE: begin
                        if (start) begin
                            coarse    <= 6'd32;
                            fine      <= 8'd128;
                            bit_index <= 3'd5;
                            timer     <= 5'(SettleCycles);
                            phase     <= SETTLE;
                        end
                    end

                    // SUCCESSIVE APPROXIMATION
                    SETTLE: begin
                        timer <= timer - 5'd1;
                        if (timer == '0) phase <= MEASURE;
                    end
                    MEASURE: begin
                        if (count_ready) phase <= ANSWER;
                    end
                    ANSWER: begin
                        if (count_discarded) begin
                            phase <= MEASURE;
                        end else if (count_done) begin
                            if (!too_fast) coarse[bit_index] <= 1'b0;
                            timer <= 5'(SettleCycles);
                            if (bit_index != '0) begin
                                coarse[bit_index - 3'd1] <= 1'b1;
                                bit_index <= bit_index - 3'd1;
                                phase     <= SETTLE;
                            end else if (too_fast && coarse == 6'd63) begin
                                fine  <= 8'd0;
                                phase <= REACH_SETTLE;
                            end else if (!too_fast && coarse == 6'd1) begin
                                fine  <= 8'd255;
                                phase <= REACH_SETTLE;
                            end else begin
                                done  <= 1'b1;
                                phase <= IDLE;
                            end
                        end
                    end

                    // END CODES
                    // At code 0 the last trial was code 1, so code 0 itself is
                    // only measured here, with the fine code at its top.
                    REACH_SETTLE: begin
                        timer <= timer - 5'd1;
                        if (timer == '0) phase <= REACH_MEASURE;
                    end
                    REACH_MEASURE: begin
                        if (count_ready) phase <= REACH_ANSWER;
                    end
                    default: begin
                        if (count_discarded) begin
                            phase <= REACH_MEASURE;
                        end else if (count_done) begin
                            phase <= IDLE;
                            if ((fine == 8'd0 && too_fast) || (fine == 8'd255 && too_slow)) begin
                                fail <= 1'b1;
                            end else begin
                                fine <= 8'd128;
                                done <= 1'b1;
                            end
                        end
                    end
                endcase
            end
        end
    end

endmodule
