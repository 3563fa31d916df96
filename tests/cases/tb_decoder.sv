// Coarse code to thermometer and binary lines, listed codes then all 64.
`timescale 1ps / 1ps

module tb_decoder;
`include "loop_harness.svh"

    task automatic check_code(input int code);
        logic [14:0] expected;
        coarse_preset = 6'(code);
        #10;
        expected = 15'((32'd1 << (code >> 2)) - 1);
        if (therm !== expected || bin !== 2'(code & 3))
            fail($sformatf("code %0d gave therm %b bin %b", code, therm, bin));
    endtask

    initial begin
        #1 restart();

        check_code(0);
        if (therm !== 15'd0 || bin !== 2'd0) fail("code 0");
        check_code(1);
        if (therm !== 15'd0 || bin !== 2'd1) fail("code 1");
        check_code(3);
        if (therm !== 15'd0 || bin !== 2'd3) fail("code 3");
        check_code(4);
        if (therm !== 15'd1 || bin !== 2'd0) fail("code 4");
        check_code(62);
        if (therm !== 15'h7fff || bin !== 2'd2) fail("code 62");
        check_code(63);
        if (therm !== 15'h7fff || bin !== 2'd3) fail("code 63");

        for (int code = 0; code < 64; code++) check_code(code);

        for (int code = 0; code < 16; code++) begin
            tail_preset = 4'(code);
            #10;
            if (tail !== 4'(code)) fail($sformatf("tail %0d", code));
        end

        finish_test();
    end
endmodule
