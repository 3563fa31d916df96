// Counts div64 edges in their own domain while the synchronised request is high.
module div64_counter (
    input  logic        div64,
    input  logic        rst_n,
    input  logic        request,       // logic domain
    output logic        acknowledge,   // to the logic domain
    output logic [11:0] count          // stable while acknowledge is high
);

    logic div_rst_n;
    logic request_synced;
    logic request_seen;

    reset_sync div_reset (
        .clk      (div64),
        .rst_n    (rst_n),
        .synced_n (div_rst_n)
    );

    synchroniser request_sync (
        .clk   (div64),
        .rst_n (div_rst_n),
        .in    (request),
        .out   (request_synced)
    );

    // The count stops one edge before acknowledge rises, so the logic domain
    // can take it as a bus once it sees acknowledge.
    always_ff @(posedge div64 or negedge div_rst_n) begin
        if (!div_rst_n) begin
            request_seen <= 1'b0;
            acknowledge  <= 1'b0;
            count        <= '0;
        end else begin
            request_seen <= request_synced;
            if (request_synced && !request_seen)
                count <= 12'd1;
            else if (request_synced && count != '1)
                count <= count + 12'd1;

            if (request_synced)
                acknowledge <= 1'b0;
            else if (request_seen)
                acknowledge <= 1'b1;
        end
    end

endmodule
