// Register reset values, write and read back through the SPI port of pll_control.
`timescale 1ps / 1ps

module tb_control_spi;

    localparam int RefPeriod = 6666;    // 150 MHz
    localparam int SpiSlow   = 100000;  // ps, 5 MHz sclk
    localparam int SpiFast   = 25000;   // ps, 20 MHz sclk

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
    int spi_half = SpiSlow;

    always #(RefPeriod / 2) ref_clk = ~ref_clk;

    pll_control dut (.*);

    task automatic fail(input string message);
        errors++;
        $display("FAIL at %0t ps: %s", $time, message);
    endtask

    // A frame of length bits, MSB first, with its first 24 bits as write, address and data
    task automatic frame_of(input int length, input logic write, input logic [6:0] address,
                            input logic [15:0] data, output logic [15:0] reply);
        logic [23:0] bits;
        bits = {write, address, data};
        reply = '0;
        spi_csn = 1'b0;
        #(spi_half);
        for (int k = 23; k > 23 - length; k--) begin
            spi_mosi = (k >= 0) ? bits[k] : 1'b1;
            #(spi_half) spi_sclk = 1'b1;
            if (k < 16 && k >= 0) reply[k] = spi_miso;
            #(spi_half) spi_sclk = 1'b0;
        end
        #(spi_half) spi_csn = 1'b1;
        #(spi_half);
    endtask

    task automatic frame(input logic write, input logic [6:0] address, input logic [15:0] data,
                         output logic [15:0] reply);
        frame_of(24, write, address, data, reply);
    endtask

    // The copy in the logic follows a write within four logic cycles of its last sclk edge
    task automatic expect_copy(input string name, input logic [15:0] value, input logic [15:0] copy);
        if (copy !== value) fail($sformatf("logic copy of %s is 0x%04h, expected 0x%04h", name, copy, value));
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
        logic [15:0] reply;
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
        expect_register(7'h12, {8'd77, 8'd77});
        expect_register(7'h13, 16'h0044);
        expect_register(7'h14, 16'd72);
        if (dut.tail_trims_written !== 1'b0) fail("tail trims marked written at reset");

        // WRITE AND READ BACK
        write_register(7'h04, 16'd700);
        write_register(7'h09, -16'sd17);
        write_register(7'h0D, {2'b00, 6'd21, 8'd170});
        write_register(7'h10, 16'd85);
        write_register(7'h13, 16'h0096);
        write_register(7'h14, 16'd90);
        expect_register(7'h04, 16'd700);
        expect_register(7'h09, -16'sd17);
        expect_register(7'h0D, {2'b00, 6'd21, 8'd170});
        expect_register(7'h10, 16'd85);
        expect_register(7'h13, 16'h0096);
        expect_register(7'h14, 16'd90);

        // READ-ONLY AND UNUSED ADDRESSES
        write_register(7'h02, 16'd5);
        expect_register(7'h02, 16'd77);
        write_register(7'h12, 16'd5);
        expect_register(7'h12, {8'd77, 8'd77});
        expect_register(7'h11, 16'h0000);
        write_register(7'h11, 16'hFFFF);
        expect_register(7'h11, 16'h0000);
        write_register(7'h40, 16'hFFFF);
        expect_register(7'h40, 16'h0000);
        expect_register(7'h04, 16'd700);

        // COPIES IN THE LOGIC
        expect_copy("acquisition step", 16'd700, 16'(dut.step_acq));
        expect_copy("temperature", -16'sd17, 16'(dut.temperature));
        expect_copy("fast bound at T1", {2'b00, 6'd21, 8'd170}, 16'(dut.fast_low));
        expect_copy("margin", 16'd85, 16'(dut.margin));
        expect_copy("tail trims", 16'h0096, {8'd0, dut.tail_high, dut.tail_low});
        expect_copy("tail step", 16'd90, 16'(dut.tail_step));
        if (dut.tail_trims_written !== 1'b1) fail("tail trims not marked written");

        // A SHORT FRAME WRITES NOTHING
        frame_of(23, 1'b1, 7'h04, 16'd300, reply);
        frame_of(12, 1'b1, 7'h04, 16'd300, reply);
        expect_register(7'h7F, 16'h0000);
        expect_register(7'h04, 16'd700);

        // A LONG FRAME WRITES ITS FIRST 24 BITS ONCE
        frame_of(30, 1'b1, 7'h10, 16'd44, reply);
        expect_register(7'h10, 16'd44);

        // SCLK EDGES FOR ANOTHER DEVICE ON THE BUS
        for (int k = 0; k < 40; k++) begin
            spi_mosi = k[0];
            #(spi_half) spi_sclk = 1'b1;
            #(spi_half) spi_sclk = 1'b0;
        end
        expect_register(7'h10, 16'd44);
        expect_register(7'h04, 16'd700);

        // 20 MHZ SCLK
        spi_half = SpiFast;
        write_register(7'h05, 16'd991);
        expect_register(7'h05, 16'd991);
        expect_register(7'h00, {2'd0, tail, dut.error_cause, dut.codes_valid, error, lock, dut.state_code});
        #(8 * RefPeriod);
        expect_copy("middle step", 16'd991, 16'(dut.step_middle));
        spi_half = SpiSlow;

        // RESET RESTORES
        enable = 1'b0;
        #(20 * RefPeriod) enable = 1'b1;
        #(10 * RefPeriod);
        expect_register(7'h04, 16'd512);
        if (spi_miso !== 1'b0) fail("miso not low between frames");

        // A FRAME UNDER WAY AS ENABLE RISES WRITES NOTHING
        enable = 1'b0;
        fork
            frame(1'b1, 7'h04, 16'd300, reply);
            #(9 * spi_half) enable = 1'b1;
        join
        #(10 * RefPeriod);
        expect_register(7'h04, 16'd512);
        write_register(7'h04, 16'd300);
        expect_register(7'h04, 16'd300);

        if (errors == 0) $display("PASS");
        else             $display("FAIL: %0d errors", errors);
        $finish;
    end

endmodule
