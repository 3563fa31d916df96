// Mode-0 SPI slave oversampled by the logic clock, with 24-bit frames.
module spi_port (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        sclk,
    input  logic        csn,
    input  logic        mosi,
    output logic        miso,
    output logic [6:0]  address,
    input  logic [15:0] read_data,     // addressed register
    output logic        write,         // one cycle
    output logic [15:0] write_data
);

    logic        sclk_synced;
    logic        csn_synced;
    logic        mosi_synced;
    logic        sclk_seen;
    logic        rising;
    logic        falling;
    logic [4:0]  bits;
    logic [22:0] frame;
    logic [15:0] reply;
    logic        reply_load;

    synchroniser #(.Width(3)) pins (
        .clk   (clk),
        .rst_n (rst_n),
        .in    ({sclk, csn, mosi}),
        .out   ({sclk_synced, csn_synced, mosi_synced})
    );

    assign rising  = sclk_synced && !sclk_seen;
    assign falling = !sclk_synced && sclk_seen;

    // FRAME
    // The reply is loaded one cycle after the address is complete, because
    // read_data follows address through the register multiplexer.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sclk_seen  <= 1'b0;
            bits       <= '0;
            frame      <= '0;
            address    <= '0;
            reply      <= '0;
            reply_load <= 1'b0;
            write      <= 1'b0;
            write_data <= '0;
        end else begin
            sclk_seen  <= sclk_synced;
            write      <= 1'b0;
            reply_load <= 1'b0;
            if (csn_synced) begin
                bits  <= '0;
                reply <= '0;
            end else begin
                if (reply_load)
                    reply <= read_data;
                else if (falling && bits > 5'd8)
                    reply <= {reply[14:0], 1'b0};

                if (rising && bits != '1) begin
                    bits  <= bits + 5'd1;
                    frame <= {frame[21:0], mosi_synced};
                    if (bits == 5'd7) begin
                        address    <= {frame[5:0], mosi_synced};
                        reply_load <= 1'b1;
                    end
                    if (bits == 5'd23) begin
                        write      <= frame[22];
                        write_data <= {frame[14:0], mosi_synced};
                    end
                end
            end
        end
    end

    assign miso = !csn_synced && reply[15];

endmodule
