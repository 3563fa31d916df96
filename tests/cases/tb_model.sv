// Known answers of the phase-domain model that closes the logic bench.
`timescale 1ps / 1fs

module tb_model;

    logic        ref_clk = 1'b0;
    logic [7:0]  fine = 8'd128;
    logic [14:0] therm = 15'h007F;       // coarse 29 with bin 01
    logic [1:0]  bin = 2'b01;
    logic [3:0]  tail = 4'd7;           // the code chosen at 25 C
    logic        sel_low = 1'b0;
    logic        sel_acq = 1'b0;
    logic        div_preset = 1'b1;
    logic        bias_en = 1'b0;
    logic        tail_en = 1'b0;
    logic        bank_en = 1'b1;
    logic        amp_en = 1'b1;
    logic        up;
    logic        div32;
    logic        div64;
    logic        amp_low;
    logic        amp_high;

    pll_model model (.*);

    real ref_hz = 150e6;
    real next_edge = 0.0;
    int  errors = 0;
    int  div32_rises = 0;
    int  div64_rises = 0;
    int  ups = 0;

    initial forever begin
        next_edge += 0.5e12 / ref_hz;
        #(next_edge - $realtime) ref_clk = ~ref_clk;
    end

    always @(posedge div32) div32_rises++;
    always @(posedge div64) div64_rises++;
    always @(posedge ref_clk) ups += up;

    task automatic fail(input string message);
        errors++;
        $display("FAIL at %0t: %s", $realtime, message);
    endtask

    task automatic near(input string what, input real value, input real expected, input real tolerance);
        if (value - expected > tolerance || expected - value > tolerance)
            fail($sformatf("%s is %g, expected %g", what, value, expected));
    endtask

    real base;
    real released;
    real restart_cycles;

    initial begin
        #1;
        base = model.frequency_of(29, 128.0, 25.0);
        ref_hz = base / 32.0;
        if (model.coarse_code() != 29) fail($sformatf("coarse code %0d read from the lines", model.coarse_code()));

        // TANK START AND AMPLITUDE
        #200e3;
        if (div32_rises != 0) fail("div32 moved with the tank off");
        if (amp_low !== 1'b0 || amp_high !== 1'b0) fail("amplitude detector on with the tank off and no swing");
        bias_en = 1'b1;
        tail_en = 1'b1;
        #200e3;
        near("frequency", model.frequency, base, 1.0);
        if (amp_low !== 1'b0 || amp_high !== 1'b0) fail("tail code 7 at 25 C is outside the window");

        tail = 4'd2;
        #100e3 if (amp_low !== 1'b1 || amp_high !== 1'b0) fail("tail code 2 does not read low");
        tail = 4'd14;
        #100e3 if (amp_low !== 1'b0 || amp_high !== 1'b1) fail("tail code 14 does not read high");

        // After amp_en rises amp_high reads high until the trough hold settles, 197 ns later
        tail = 4'd7;
        amp_en = 1'b0;
        #100e3 amp_en = 1'b1;
        #150e3 if (amp_high !== 1'b1) fail("amp_high low 150 ns after amp_en");
        #100e3 if (amp_low !== 1'b0 || amp_high !== 1'b0) fail("tail code 7 outside the window 250 ns after amp_en");
        tail = 4'd7;
        if (div32_rises != 0) fail("div32 moved while the dividers were held");
        if (div32 !== 1'b0 || div64 !== 1'b0) fail("dividers not low while held");

        // RELEASE ON A REFERENCE EDGE: the restart is set to a whole divided cycle until its own check, so the
        // first rising edge and every later one meet the reference.
        restart_cycles = model.divider_restart_cycles;
        model.divider_restart_cycles = 32.0;
        @(posedge ref_clk);
        div_preset = 1'b0;
        released = $realtime;
        @(posedge div32);
        near("first div32 edge after the release (ps)", $realtime - released, 1e12 / ref_hz, 0.01);

        // COUNTS AT THE TABLE FREQUENCY
        div32_rises = 0;
        div64_rises = 0;
        repeat (1000) @(posedge ref_clk);
        // Edges meet the reference edges, so either end of the count can fall on either side
        if (div32_rises < 999 || div32_rises > 1001)
            fail($sformatf("%0d div32 edges in 1000 reference cycles", div32_rises));
        if (div64_rises < 499 || div64_rises > 501)
            fail($sformatf("%0d div64 edges in 1000 reference cycles", div64_rises));
        near("phase error", model.phase_error(), 0.0, 1e-6);

        // FINE CODE AND DETECTOR SIGN: one LSB low makes the oscillator late, so every decision is up
        fine = 8'd127;
        #1 near("one fine LSB", base - model.frequency, model.lsb_at(29), 1.0);
        // The first up seen is the retimed decision of the edge before the change, and each count is read
        // a picosecond after its edge, once the counter has taken that edge.
        @(posedge ref_clk);
        #1 ups = 0;
        repeat (200) @(posedge ref_clk);
        #1 if (ups != 200) fail($sformatf("%0d up decisions of 200 with a slow oscillator", ups));
        fine = 8'd131;
        repeat (200) @(posedge ref_clk);
        #1 ups = 0;
        repeat (1000) @(posedge ref_clk);
        #1 if (ups != 0) fail($sformatf("%0d up decisions of 1000 with a fast oscillator", ups));
        near("three fine LSB", model.frequency - base, 3.0 * model.lsb_at(29), 1.0);

        // PROPORTIONAL UNITS: a selected unit moves half its step either way with up
        fine = 8'd128;
        sel_acq = 1'b1;
        #1 near("acquisition unit", model.frequency - base,
                (up ? 0.5 : -0.5) * model.prop_acq_hz * model.fine_scale[29], 1.0);
        sel_acq = 1'b0;
        sel_low = 1'b1;
        #1 near("low-gear unit", model.frequency - base,
                (up ? 0.5 : -0.5) * model.prop_low_hz * model.fine_scale[29], 1.0);
        sel_low = 1'b0;

        // COARSE STEP: code 30 is lower
        therm = 15'h007F;
        bin = 2'b10;
        #1 near("coarse 30", model.frequency, model.coarse_hz[30], 1.0);
        if (model.coarse_hz[30] >= model.coarse_hz[29]) fail("coarse code up does not lower the frequency");
        bin = 2'b01;

        // TAIL CODE: the search's choice, and one code up at 25 C, a quarter of the way from the 20 C step of
        // 12.498 MHz to the 40 C one of 11.148 MHz
        if (model.tail_chosen(25.0) != 7 || model.tail_chosen(-40.0) != 6 || model.tail_chosen(125.0) != 9)
            fail($sformatf("tail codes chosen %0d, %0d and %0d at 25, -40 and 125 C", model.tail_chosen(25.0),
                           model.tail_chosen(-40.0), model.tail_chosen(125.0)));
        tail = 4'd8;
        #1 near("tail code 8", base - model.frequency, 12.1605e6 * model.fine_scale[29] / model.fine_scale[32], 1.0);
        tail = 4'd7;
        #1 near("tail code 7", model.frequency, base, 1.0);
        near("tail codes 5 against 7 at -40 C", model.tail_offset(5, -40.0), 24.244e6, 1.0);
        near("tail code chosen at -40 C", model.frequency_of(29, 128.0, -40.0) - model.frequency_at(29, 128.0, -40.0, 7),
             12.122e6 * model.fine_scale[29] / model.fine_scale[32], 1.0);

        // DRIFT
        model.set_temperature(65.0);
        #1 near("drift over 40 C", model.frequency - base, 40.0 * model.drift_hz_per_c, 1.0);
        model.set_temperature(25.0);

        // RELEASE SHIFTED 0.1 OF A DIVIDED CYCLE EARLY
        model.release_phase = 0.1;
        div_preset = 1'b1;
        repeat (4) @(posedge ref_clk);
        div_preset = 1'b0;
        released = $realtime;
        @(posedge div32);
        near("first div32 edge after an early release (ps)", $realtime - released, 0.9 * 32.0 / model.frequency * 1e12,
             0.01);
        model.release_phase = 0.0;

        // RESTART FROM THE TABLES, RELEASE 1.25 OSCILLATOR CYCLES INTO THE D2 PERIOD
        model.divider_restart_cycles = restart_cycles;
        if (restart_cycles <= 0.0 || restart_cycles > 10.0)
            fail($sformatf("divider restart of %g oscillator cycles", restart_cycles));
        model.restart_phase = 1.25;
        div_preset = 1'b1;
        repeat (4) @(posedge ref_clk);
        if (div32 !== 1'b0 || div64 !== 1'b0) fail("dividers not low while held");
        div_preset = 1'b0;
        released = $realtime;
        div32_rises = 0;
        div64_rises = 0;
        @(posedge div32);
        near("first div32 edge with the restart of the tables (ps)", $realtime - released,
             (restart_cycles + 1.25) / model.frequency * 1e12, 0.01);
        #1 if (div64 !== 1'b1 || div64_rises != 1) fail("div64 does not rise with the first div32 edge");
        @(posedge div32);
        near("second div32 edge after the release (ps)", $realtime - released,
             (restart_cycles + 33.25) / model.frequency * 1e12, 0.01);
        #1 if (div32_rises != 2) fail($sformatf("%0d div32 edges after the release, expected 2", div32_rises));
        model.restart_phase = 0.0;

        // DRIFT CURVE: two points, read between them and held beyond them
        model.drift_curve_c[0] = -40.0;
        model.drift_curve_hz[0] = 10e6;
        model.drift_curve_c[1] = 60.0;
        model.drift_curve_hz[1] = -30e6;
        model.drift_points = 2;
        near("curve at 25 C", model.drift_at(25.0), 0.0, 1.0);
        near("curve at -40 C", model.drift_at(-40.0), 26e6, 1.0);
        near("curve beyond its last point", model.drift_at(100.0), -14e6, 1.0);
        model.drift_points = 0;

        // STANDBY: the tank stops and the dividers hold
        tail_en = 1'b0;
        #10e3 div32_rises = 0;
        #1e6 if (div32_rises != 0) fail("div32 moved with tail_en low");
        if (amp_low !== 1'b1) fail("no low amplitude with the tank stopped");

        if (errors == 0) $display("PASS");
        $finish;
    end

endmodule
