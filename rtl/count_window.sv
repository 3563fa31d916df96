// Opens a div64 count window of a given length and collects the result by handshake.
module count_window (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [10:0] length,        // logic cycles
    output logic        ready,
    output logic        done,          // one cycle, with count
    output logic [11:0] count,
    output logic [10:0] count_length,  // window of that count
    output logic        request,       // to the div64 domain
    input  logic        acknowledge,   // from the div64 domain
    input  logic [11:0] count_async
);

    localparam int unsigned WaitLimit = 255;   // logic cycles for an answer

    typedef enum logic [1:0] {IDLE, GATE, ANSWER} phase_t;

    phase_t      phase;
    logic [10:0] timer;
    logic        acknowledge_synced;
    logic        acknowledge_seen;

    synchroniser acknowledge_sync (
        .clk   (clk),
        .rst_n (rst_n),
        .in    (acknowledge),
        .out   (acknowledge_synced)
    );

    assign ready = (phase == IDLE);

    // A stopped oscillator never answers, so the window then ends with a
    // count of zero, which reads as far too slow.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase            <= IDLE;
            timer            <= '0;
            request          <= 1'b0;
            acknowledge_seen <= 1'b0;
            done             <= 1'b0;
            count            <= '0;
            count_length     <= '0;
        end else begin
            acknowledge_seen <= acknowledge_synced;
            done             <= 1'b0;
            case (phase)
                IDLE: begin
                    if (start) begin
                        request      <= 1'b1;
                        timer        <= length - 11'd1;
                        count_length <= length;
                        phase   <= GATE;
                    end
                end
                GATE: begin
                    if (timer == '0) begin
                        request <= 1'b0;
                        phase   <= ANSWER;
                    end else begin
                        timer <= timer - 11'd1;
                    end
                end
                default: begin
                    if (acknowledge_synced && !acknowledge_seen) begin
                        count <= count_async;
                        done  <= 1'b1;
                        phase <= IDLE;
                    end else if (timer == 11'(WaitLimit)) begin
                        count <= '0;
                        done  <= 1'b1;
                        phase <= IDLE;
                    end else begin
                        timer <= timer + 11'd1;
                    end
                end
            endcase
        end
    end

endmodule
