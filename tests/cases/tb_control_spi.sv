// Register reset values, write and read back through the SPI port of pll_control.
`timescale 1ps / 1ps

module tb_control_spi;

    localparam int RefPeriod = 6666;    // 150 MHz
    localparam int SpiHalf   = 100000;  // 5 MHz sclk

    logic        ref_clk = 1'b0;
    logic        div64 = 1'b0;
    logic        enable;
    logic        stby = 1'b0;
    logic        up = 1'b0;
    logic        amp_low = 1'b0;
    logic        amp_high = 1'b0;
    logic        spi_sclk = 1'b0;
    logic        spi_csn = 1'b1;
    logic        spi_mosi = 1'b0;

    logic        spi_miso;
    `include "control_outputs.svh"

    int errors = 0;

    always #(RefPeriod / 2) ref_clk = ~ref_clk;

    pll_control dut (.*);

    task automatic fail(input string message);
        errors++;
        $display("FAIL at %0t ps: %s", $time, message);
    endtask

    task automatic frame(input logic write, input logic [6:0] address, input logic [15:0] data,
                         output logic [15:0] reply);
        logic [23:0] bits;
        bits = {write, address, data};
        reply = '0;
        spi_csn = 1'b0;
        #SpiHalf;
        for (int k = 23; k >= 0; k--) begin
            spi_mosi = bits[k];
            #SpiHalf spi_sclk = 1'b1;
            if (k < 16) reply[k] = spi_miso;
            #SpiHalf spi_sclk = 1'b0;
        end
        #SpiHalf spi_csn = 1'b1;
        #SpiHalf;
    endtask

    task automatic expect_register(input logic [6:0] address, input logic [15:0] value);
        logic [15:0] reply;
        frame(1'b0, address, 16'h0000, reply);
        if (reply !== value)
            fail($sformatf("register 0x%02h reads 0x%04h, expected 0x%04h", address, reply, value));
    endtask

    task automatic write_register(input logic [6:0] address, input logic [15:0] value);
        logic [15:0] reply;
        frame(1'b1, address, value, reply);
    endtask

    initial begin
        #1 enable = 1'b0;
        #(20 * RefPeriod) enable = 1'b1;
        #(10 * RefPeriod);

        // RESET VALUES
        expect_register(7'h00, 16'h0001);    // BIAS
        expect_register(7'h02, 16'd77);
        expect_register(7'h03, 16'h0004);
        expect_register(7'h04, 16'd512);
        expect_register(7'h05, 16'd32);
        expect_register(7'h06, 16'd1);
        expect_register(7'h07, 16'd77);
        expect_register(7'h08, 16'd4);
        expect_register(7'h09, 16'd25);
        expect_register(7'h0A, -16'sd40);
        expect_register(7'h0B, 16'd125);
        expect_register(7'h0C, {2'b00, 6'd63, 8'd0});
        expect_register(7'h0D, {2'b00, 6'd0, 8'd255});
        expect_register(7'h0E, {2'b00, 6'd63, 8'd0});
        expect_register(7'h0F, {2'b00, 6'd0, 8'd255});
        expect_register(7'h10, 16'd16);
        expect_register(7'h11, 16'd2);
        expect_register(7'h12, {8'd77, 8'd77});

        // WRITE AND READ BACK
        write_register(7'h04, 16'd700);
        write_register(7'h09, -16'sd17);
        write_register(7'h0D, {2'b00, 6'd21, 8'd170});
        write_register(7'h10, 16'd85);
        write_register(7'h11, 16'd7);
        expect_register(7'h04, 16'd700);
        expect_register(7'h09, -16'sd17);
        expect_register(7'h0D, {2'b00, 6'd21, 8'd170});
        expect_register(7'h10, 16'd85);
        expect_register(7'h11, 16'd7);

        // READ-ONLY AND UNUSED ADDRESSES
        write_register(7'h02, 16'd5);
        expect_register(7'h02, 16'd77);
        write_register(7'h12, 16'd5);
        expect_register(7'h12, {8'd77, 8'd77});
        write_register(7'h40, 16'hFFFF);
        expect_register(7'h40, 16'h0000);
        expect_register(7'h04, 16'd700);

        // A SHORT FRAME WRITES NOTHING
        spi_csn = 1'b0;
        #SpiHalf;
        for (int k = 0; k < 12; k++) begin
            spi_mosi = 1'b1;
            #SpiHalf spi_sclk = 1'b1;
            #SpiHalf spi_sclk = 1'b0;
        end
        #SpiHalf spi_csn = 1'b1;
        #SpiHalf;
        expect_register(7'h7F, 16'h0000);
        expect_register(7'h04, 16'd700);

        // RESET RESTORES
        enable = 1'b0;
        #(20 * RefPeriod) enable = 1'b1;
        #(10 * RefPeriod);
        expect_register(7'h04, 16'd512);
        if (spi_miso !== 1'b0) fail("miso not low between frames");

        if (errors == 0) $display("PASS");
        else             $display("FAIL: %0d errors", errors);
        $finish;
    end

endmodule
