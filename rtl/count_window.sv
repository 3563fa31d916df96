// Opens a div64 count window of a given length and collects the result by handshake.
module count_window (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        spoil,         // the reference stopped, so the window is void
    input  logic [10:0] length,        // logic cycles
    output logic        ready,
    output logic        done,          // one cycle, with count
    output logic        discarded,     // one cycle, instead of done
    output logic [11:0] count,
    output logic [10:0] count_length,  // window of that count
    output logic        request,       // to the div64 domain
    input  logic        acknowledge,   // from the div64 domain
    input  logic [11:0] count_async
);

    localparam int unsigned WaitLimit   = 255;   // logic cycles for an answer
    localparam int unsigned GuardCycles = 4;     // request low after a discarded window

    typedef enum logic [1:0] {IDLE, GATE, ANSWER} phase_t;

    phase_t      phase;
    logic [10:0] timer;
    logic        acknowledge_synced;
    logic        acknowledge_seen;
    logic        spoiled;

    synchroniser acknowledge_sync (
        .clk   (clk),
        .rst_n (rst_n),
        .in    (acknowledge),
        .out   (acknowledge_synced)
    );

    assign ready = (phase == IDLE) && (timer == '0);

    // A stopped oscillator never answers, so the window then ends with a
    // count of zero, which reads as far too slow.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase            <= IDLE;
            timer            <= '0;
            request          <= 1'b0;
            acknowledge_seen <= 1'b0;
            done             <= 1'b0;
            discarded        <= 1'b0;
            spoiled          <= 1'b0;
            count            <= '0;
            count_length     <= '0;
        end else begin
            acknowledge_seen <= acknowledge_synced;
            done             <= 1'b0;
            discarded        <= 1'b0;
            case (phase)
                IDLE: begin
                    spoiled <= 1'b0;
                    if (timer != '0) begin
                        timer <= timer - 11'd1;
                    end else if (start) begin
                        request      <= 1'b1;
                        timer        <= length - 11'd1;
                        count_length <= length;
                        phase        <= GATE;
                    end
                end

                // A spoiled window closes at once but still waits for the
                // acknowledge, so the handshake stays in step.
                GATE: begin
                    if (spoil) spoiled <= 1'b1;
                    if (timer == '0 || spoil) begin
                        request <= 1'b0;
                        timer   <= '0;
                        phase   <= ANSWER;
                    end else begin
                        timer <= timer - 11'd1;
                    end
                end

                // A spoiled window may have been cut before div64 saw its request, so
                // an acknowledge that is simply high ends it. The guard then keeps the
                // request low long enough for div64 to see it before the next window.
                default: begin
                    if (spoil) spoiled <= 1'b1;
                    if ((spoiled || spoil) && acknowledge_synced) begin
                        discarded <= 1'b1;
                        timer     <= 11'(GuardCycles);
                        phase     <= IDLE;
                    end else if (acknowledge_synced && !acknowledge_seen) begin
                        count <= count_async;
                        done  <= 1'b1;
                        timer <= '0;
                        phase <= IDLE;
                    end else if (timer == 11'(WaitLimit)) begin
                        count     <= '0;
                        done      <= !(spoiled || spoil);
                        discarded <= spoiled || spoil;
                        timer     <= '0;
                        phase     <= IDLE;
                    end else begin
                        timer <= timer + 11'd1;
                    end
                end
            endcase
        end
    end

endmodule
