// Watches the reference from the div64 domain and flags a stop that the logic clock cannot see.
module reference_watchdog (
    input  logic ref_clk,        // gated reference
    input  logic ref_rst_n,
    input  logic div64,
    input  logic rst_n,
    input  logic acknowledge,    // logic domain, follows event_toggle once taken
    output logic lost,           // div64 domain, until the logic has taken the stop
    output logic event_toggle    // div64 domain, flips once a stop
);

    localparam int unsigned QuietLimit = 8;   // div64 periods, about 107 ns

    // REFERENCE MARKER
    // The marker toggles every 4 reference edges, so div64 sees each level for at
    // least two of its periods from 69 to 85 MHz. A flop toggling every edge would
    // be sampled at one level by div64 in lock.
    logic [2:0] marker_count;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) marker_count <= '0;
        else            marker_count <= marker_count + 3'd1;
    end

    // DIV64 DOMAIN
    logic div_rst_n;
    logic marker_synced;
    logic marker_seen;
    logic acknowledge_synced;
    logic [3:0] quiet;

    reset_sync div_reset (
        .clk      (div64),
        .rst_n    (rst_n),
        .synced_n (div_rst_n)
    );

    synchroniser marker_sync (
        .clk   (div64),
        .rst_n (div_rst_n),
        .in    (marker_count[2]),
        .out   (marker_synced)
    );

    synchroniser acknowledge_sync (
        .clk   (div64),
        .rst_n (div_rst_n),
        .in    (acknowledge),
        .out   (acknowledge_synced)
    );

    // The flag stays up until the logic has acknowledged the stop, so the gated
    // lock output cannot rise again before the sequencer has dropped its own flag.
    always_ff @(posedge div64 or negedge div_rst_n) begin
        if (!div_rst_n) begin
            marker_seen  <= 1'b0;
            quiet        <= '0;
            lost         <= 1'b0;
            event_toggle <= 1'b0;
        end else begin
            marker_seen <= marker_synced;
            if (marker_synced != marker_seen) begin
                quiet <= '0;
                if (lost && acknowledge_synced == event_toggle) lost <= 1'b0;
            end else if (quiet != 4'(QuietLimit - 1)) begin
                quiet <= quiet + 4'd1;
            end else if (!lost) begin
                lost         <= 1'b1;
                event_toggle <= !event_toggle;
            end
        end
    end

endmodule
