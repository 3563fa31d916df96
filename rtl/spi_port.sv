// Mode-0 SPI slave clocked by sclk itself, with 24-bit frames.
module spi_port (
    input  logic        rst_n,
    input  logic        sclk,
    input  logic        csn,
    input  logic        mosi,
    output logic        miso,
    output logic [6:0]  address,
    input  logic [15:0] read_data,     // addressed register
    output logic        write,         // taken on the last rising edge of a write frame
    output logic [15:0] write_data
);

    logic        ended;          // set apart from started as each frame ends
    logic        started;
    logic [4:0]  bits;
    logic [22:0] frame;
    logic [15:0] reply;

    // FRAME BOUNDARY
    // The rise of csn marks the end of a frame for the first sclk edge of the next one.
    // csn is not used as a reset, because it is high from the start in simulation and
    // the flops would never see it asserted. Edges of sclk while csn is high belong to
    // another device on the bus and are ignored.
    always_ff @(posedge csn or negedge rst_n) begin
        if (!rst_n) ended <= 1'b0;
        else        ended <= !started;
    end

    // FRAME
    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n) begin
            started <= 1'b0;
            bits    <= '0;
            frame   <= '0;
            address <= '0;
        end else if (!csn) begin
            if (ended != started) begin
                started <= ended;
                bits    <= 5'd1;
                frame   <= {22'd0, mosi};
            end else if (bits != 5'd24) begin
                bits  <= bits + 5'd1;
                frame <= {frame[21:0], mosi};
                if (bits == 5'd7)
                    address <= {frame[5:0], mosi};
            end
        end
    end

    assign write      = !csn && (ended == started) && (bits == 5'd23) && frame[22];
    assign write_data = {frame[14:0], mosi};

    // REPLY
    // Loaded on the falling edge that ends the address, half an sclk period after it.
    always_ff @(negedge sclk or negedge rst_n) begin
        if (!rst_n)            reply <= '0;
        else if (bits == 5'd8) reply <= read_data;
        else                   reply <= {reply[14:0], 1'b0};
    end

    assign miso = !csn && reply[15];

endmodule
