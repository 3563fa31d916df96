// Phase-domain oscillator, dividers, detector and amplitude detector around pll_control.
`timescale 1ps / 1fs

module pll_model (
    input  logic        ref_clk,
    input  logic [7:0]  fine,
    input  logic [14:0] therm,
    input  logic [1:0]  bin,
    input  logic [3:0]  tail,
    input  logic        sel_low,
    input  logic        sel_acq,
    input  logic        div_preset,
    input  logic        bias_en,
    input  logic        tail_en,
    input  logic        bank_en,
    input  logic        amp_en,
    output logic        up,
    output logic        div32,
    output logic        div64,
    output logic        amp_low,
    output logic        amp_high
);

    localparam real StartDelay = 30e3;     // ps from tail_en to a steady tank
    localparam real RetimeDelay = 150.0;   // ps from the reference edge to a new decision
    localparam real AmplitudeDelay = 50e3; // ps for the amplitude detector to follow a change
    // The detector's trough hold after amp_en at slow and at the wcs resistor corner (design review, R39),
    // during which amp_high reads high, as it does for 100 ns at tt
    localparam real EnableDelay = 197e3;
    localparam real WindowLow = 0.45;
    localparam real WindowHigh = 0.58;

    // TABLES
    real   coarse_hz [0:63];
    real   fine_scale [0:63];
    real   fine_lsb_hz;
    real   prop_acq_hz;
    real   prop_low_hz;
    real   drift_hz_per_c;
    real   divider_restart_cycles;      // earliest first div32 edge after the release, oscillator cycles
    real   swing_v [0:15];
    real   swing_per_c;
    string corner;

    real temperature = 25.0;
    real swing_scale = 1.0;    // set by a testbench to leave no tail code inside the detector's window
    real release_phase = 0.0;  // div32 cycles by which a case moves the first edge early
    real restart_phase = 0.0;  // oscillator cycles, 0 to 2, where the release falls in the d2 period

    // Drift curve as points of frequency offset against temperature, used instead of the straight slope when
    // a testbench loads one
    real drift_curve_c [0:63];
    real drift_curve_hz [0:63];
    int  drift_points = 0;

    // Counters the testbench reads to judge a case
    int unknown_codes = 0;     // oscillator retuned from an unknown code line
    int bank_off_edges = 0;    // div32 edges while the bank supply is gated off
    int detector_decisions = 0;

    task automatic read_tables(input string path);
        int    handle;
        int    count;
        int    code;
        real   value;
        string line;
        string key;
        bit    coarse_seen [0:63];
        bit    scale_seen [0:63];
        bit    swing_seen [0:15];
        int    keys;

        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "model tables %s cannot be opened", path);
        keys = 0;
        foreach (coarse_seen[k]) begin
            coarse_seen[k] = 0;
            scale_seen[k] = 0;
        end
        foreach (swing_seen[k]) swing_seen[k] = 0;

        while (!$feof(handle)) begin
            line = "";
            count = $fgets(line, handle);
            if (count == 0) break;
            key = "";
            count = $sscanf(line, "%s", key);
            if (count != 1 || key.substr(0, 0) == "#") continue;
            // Icarus compares a string case item by width, so the keys go through if and else
            if (key == "corner") begin
                count = $sscanf(line, "%s %s", key, corner);
                if (count != 2) $fatal(1, "model tables: bad line %s", line);
            end else if (key == "coarse" || key == "fine_scale" || key == "swing") begin
                count = $sscanf(line, "%s %d %f", key, code, value);
                if (count != 3 || code < 0 || code > (key == "swing" ? 15 : 63))
                    $fatal(1, "model tables: bad line %s", line);
                if (key == "coarse") begin
                    coarse_hz[code] = value;
                    coarse_seen[code] = 1;
                end else if (key == "fine_scale") begin
                    fine_scale[code] = value;
                    scale_seen[code] = 1;
                end else begin
                    swing_v[code] = value;
                    swing_seen[code] = 1;
                end
            end else begin
                count = $sscanf(line, "%s %f", key, value);
                if (count != 2) $fatal(1, "model tables: bad line %s", line);
                if (key == "fine_lsb_hz") fine_lsb_hz = value;
                else if (key == "prop_acq_hz") prop_acq_hz = value;
                else if (key == "prop_low_hz") prop_low_hz = value;
                else if (key == "drift_hz_per_c") drift_hz_per_c = value;
                else if (key == "divider_restart_cycles") divider_restart_cycles = value;
                else if (key == "swing_per_c") swing_per_c = value;
                else $fatal(1, "model tables: unknown key in %s", line);
                keys++;
            end
        end
        $fclose(handle);

        // Every key is needed, and fine_scale may be left out only as a whole
        if (keys != 6) $fatal(1, "model tables: %0d of the 6 single-value keys found", keys);
        foreach (coarse_seen[k]) begin
            if (!coarse_seen[k]) $fatal(1, "model tables: coarse code %0d missing", k);
            if (!scale_seen[k]) fine_scale[k] = 1.0;
        end
        foreach (swing_seen[k])
            if (!swing_seen[k]) $fatal(1, "model tables: swing of tail code %0d missing", k);
    endtask

    initial begin
        string path;
        if (!$value$plusargs("tables=%s", path)) path = "model_tables_tt.txt";
        read_tables(path);
    end

    // DRIFT CURVE
    task automatic read_drift_curve(input string path);
        int    handle;
        int    count;
        real   celsius;
        real   value;
        string line;
        string key;
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "drift curve %s cannot be opened", path);
        drift_points = 0;
        while (!$feof(handle)) begin
            line = "";
            count = $fgets(line, handle);
            if (count == 0) break;
            key = "";
            count = $sscanf(line, "%s", key);
            if (count != 1 || key.substr(0, 0) == "#") continue;
            count = $sscanf(line, "%s %f %f", key, celsius, value);
            if (count != 3 || key != "drift_point" || drift_points > 63
                || (drift_points > 0 && celsius <= drift_curve_c[drift_points - 1]))
                $fatal(1, "drift curve: bad line %s", line);
            drift_curve_c[drift_points] = celsius;
            drift_curve_hz[drift_points] = value;
            drift_points++;
        end
        $fclose(handle);
        if (drift_points < 2) $fatal(1, "drift curve: %0d points", drift_points);
    endtask

    function automatic real curve_at(input real celsius);
        int k;
        if (celsius <= drift_curve_c[0]) return drift_curve_hz[0];
        for (k = 1; k < drift_points - 1 && celsius > drift_curve_c[k]; k++) ;
        if (celsius > drift_curve_c[k]) return drift_curve_hz[k];
        return drift_curve_hz[k - 1] + (drift_curve_hz[k] - drift_curve_hz[k - 1])
               * (celsius - drift_curve_c[k - 1]) / (drift_curve_c[k] - drift_curve_c[k - 1]);
    endfunction

    function automatic real drift_at(input real celsius);
        if (drift_points == 0) return drift_hz_per_c * (celsius - 25.0);
        return curve_at(celsius) - curve_at(25.0);
    endfunction

    // TAIL CODE
    // Steps in Hz between neighbouring tail codes at the START codes (coarse 32, fine 128), every 20 C from -40 to
    // 140 C, from the table of the design note "Oscillator drift from -40 to 140 C at tt" (make drift-curve,
    // schematic): tail codes 1 to 2, 2 to 3 and 3 to 4 there. Code 3 was not held at 120 and 140 C, so half the
    // step from 2 to 4 stands for both. A higher code lowers the frequency.
    // The model's code 7, which its own search chooses at 25 C, stands for the schematic's code 2, at which the
    // tables and the straight drift were taken. Steps beyond the measured codes repeat the nearest one, and the
    // steps scale with the fine range at each code as the fine LSB does.
    localparam int TailReference = 7;
    int  tail_start = 4;                      // TAIL_START, as the testbench writes it
    real tail_step_low [0:9] = '{12.122e6, 11.442e6, 10.560e6, 9.643e6, 8.723e6, 7.807e6, 6.925e6, 6.176e6,
                                 5.633e6, 5.104e6};
    real tail_step_mid [0:9] = '{16.075e6, 14.991e6, 13.787e6, 12.498e6, 11.148e6, 9.732e6, 8.379e6, 7.084e6,
                                 5.961e6, 5.001e6};
    real tail_step_high [0:9] = '{17.613e6, 16.430e6, 15.124e6, 13.712e6, 12.198e6, 10.611e6, 9.007e6, 7.442e6,
                                  5.961e6, 5.001e6};
    bit  tail_effect = 1'b1;                  // a testbench may turn the tail term off

    // Step from code lower to lower + 1 at the START codes
    function automatic real tail_step(input int lower, input real celsius);
        int  pair;
        int  index;
        real place;
        real first;
        real second;
        pair = lower - TailReference + 1;
        place = (celsius + 40.0) / 20.0;
        if (place < 0.0) place = 0.0;
        if (place > 9.0) place = 9.0;
        index = $rtoi(place);
        if (index > 8) index = 8;
        if (pair <= 0) begin
            first = tail_step_low[index];
            second = tail_step_low[index + 1];
        end else if (pair == 1) begin
            first = tail_step_mid[index];
            second = tail_step_mid[index + 1];
        end else begin
            first = tail_step_high[index];
            second = tail_step_high[index + 1];
        end
        return first + (second - first) * (place - index);
    endfunction

    // Frequency of a tail code less that of the reference code, at the START codes
    function automatic real tail_offset(input int code, input real celsius);
        real offset = 0.0;
        if (!tail_effect) return 0.0;
        for (int k = TailReference; k < code; k++) offset -= tail_step(k, celsius);
        for (int k = code; k < TailReference; k++) offset += tail_step(k, celsius);
        return offset;
    endfunction

    // The code the START search settles on from TAIL_START, or where it gives up
    function automatic int tail_chosen(input real celsius);
        int  code = tail_start;
        real swing;
        bit  moved_up = 0;
        bit  moved = 0;
        for (int step = 0; step < 16; step++) begin
            swing = swing_scale * swing_v[code] * (1.0 + swing_per_c * (celsius - 25.0));
            if (swing > WindowHigh && code > 0 && !(moved && moved_up)) begin
                code--;
                moved = 1;
                moved_up = 0;
            end else if (swing < WindowLow && code < 15 && !(moved && !moved_up)) begin
                code++;
                moved = 1;
                moved_up = 1;
            end else begin
                break;
            end
        end
        return code;
    endfunction

    // FREQUENCY
    // At a given tail code, and at the code the search would choose at that temperature
    function automatic real frequency_at(input int code, input real fine_code, input real celsius, input int tail_code);
        return coarse_hz[code] + fine_lsb_hz * fine_scale[code] * (fine_code - 128.0) + drift_at(celsius)
               + tail_offset(tail_code, celsius) * fine_scale[code] / fine_scale[32];
    endfunction

    function automatic real frequency_of(input int code, input real fine_code, input real celsius);
        return frequency_at(code, fine_code, celsius, tail_chosen(celsius));
    endfunction

    // Drift at the START codes with the tail code chosen at each temperature, from 25 C
    function automatic real settled_drift(input real celsius);
        return drift_at(celsius) + tail_offset(tail_chosen(celsius), celsius) - tail_offset(tail_chosen(25.0), 25.0);
    endfunction

    function automatic real lsb_at(input int code);
        return fine_lsb_hz * fine_scale[code];
    endfunction

    function automatic int coarse_code();
        int count = 0;
        for (int k = 0; k < 15; k++) count += therm[k];
        return 4 * count + 2 * bin[1] + bin[0];
    endfunction

    function automatic real present_frequency();
        int  code;
        real frequency;
        code = coarse_code();
        frequency = frequency_at(code, real'(fine), temperature, int'(tail));

        // A selected unit follows up with both halves, an unselected one holds one half on
        if (sel_acq) frequency += (up ? 0.5 : -0.5) * prop_acq_hz * fine_scale[code];
        if (sel_low) frequency += (up ? 0.5 : -0.5) * prop_low_hz * fine_scale[code];
        return frequency;
    endfunction

    // PHASE
    // The divided phase counts div32 cycles from the first rising edge after the release. Its rising edges fall
    // on whole cycles and its falling edges on half cycles, and every edge is scheduled from the phase and
    // retimed whenever the frequency changes.
    logic running = 1'b0;       // tank oscillating
    logic held = 1'b1;          // dividers held with every stage low
    real  frequency = 0.0;      // Hz while running
    real  phase = 0.0;          // div32 cycles
    real  target = 0.5;         // next edge of div32
    real  last_time = 0.0;      // ps
    int   generation = 0;
    int   edge_token = 0;
    int   start_generation = 0;
    int   start_token = 0;

    function automatic real phase_now();
        if (!running || held) return phase;
        return phase + frequency / 32.0 * ($realtime - last_time) * 1e-12;
    endfunction

    function automatic real phase_error();
        real present;
        present = phase_now();
        return present - $floor(present + 0.5);
    endfunction

    task automatic schedule_edge();
        real wait_ps;
        generation++;
        if (!running || held || frequency <= 0.0) return;
        wait_ps = (target - phase) * 32.0 / frequency * 1e12;
        if (wait_ps < 0.0) wait_ps = 0.0;
        edge_token <= #(wait_ps) generation;
    endtask

    task automatic retune();
        phase = phase_now();
        last_time = $realtime;
        // A reduction stands in for $isunknown, which gave 1 on known lines in this task under Icarus 13
        if ((^{fine, therm, bin, sel_acq, sel_low, up, tail}) === 1'bx && running) unknown_codes++;
        else if (running) frequency = present_frequency();
        schedule_edge();
    endtask

    always @(fine or therm or bin or sel_acq or sel_low or up or tail) retune();

    always @(edge_token) begin
        // The phase is integrated, never snapped to the edge, so the femtosecond rounding of each edge time
        // does not add up
        if (edge_token == generation) begin
            phase = phase_now();
            last_time = $realtime;
            if (target == $floor(target)) begin
                div32 = 1'b1;
                div64 = ~div64;
                if (bank_en !== 1'b1) bank_off_edges++;
            end else begin
                div32 = 1'b0;
            end
            target += 0.5;
            schedule_edge();
        end
    end

    // DIVIDER HOLD AND RELEASE
    // Every stage is low while held, and the chain ripples on the first d2 edge after the release. The first
    // rising edge of div32 comes divider_restart_cycles plus restart_phase oscillator cycles after the release,
    // less release_phase divided cycles. The phase starts below zero, so the first target is the next half cycle
    // above it rather than a fixed one.
    always @(div_preset) begin
        held = div_preset !== 1'b0;
        phase = release_phase - (divider_restart_cycles + restart_phase) / 32.0;
        target = ($floor(2.0 * phase) + 1.0) / 2.0;
        div32 = 1'b0;
        div64 = 1'b0;
        last_time = $realtime;
        schedule_edge();
    end

    // The tank needs the bias and the tail, and takes StartDelay to build up its swing
    always @(bias_en or tail_en) begin
        phase = phase_now();
        last_time = $realtime;
        start_generation++;
        if (bias_en === 1'b1 && tail_en === 1'b1) begin
            if (!running) start_token <= #(StartDelay) start_generation;
        end else begin
            running = 1'b0;
            frequency = 0.0;
            schedule_edge();
        end
    end

    always @(start_token) begin
        if (start_token == start_generation && !running) begin
            running = 1'b1;
            last_time = $realtime;
            retune();
        end
    end

    task automatic set_temperature(input real celsius);
        phase = phase_now();
        last_time = $realtime;
        temperature = celsius;
        if (running) frequency = present_frequency();
        schedule_edge();
        amplitude_changed();
    endtask

    initial begin
        div32 = 1'b0;
        div64 = 1'b0;
        up = 1'b0;
    end

    // DETECTOR
    // The decision at each reference edge compares the divided phase with the nearest whole cycle: a divider
    // edge still to come means the oscillator is late, so up is asserted.
    always @(posedge ref_clk) begin
        real error;
        if (running && !held) begin
            error = phase_now();
            error = error - $floor(error + 0.5);
            up <= #(RetimeDelay) (error < 0.0);
            detector_decisions++;
        end
    end

    // AMPLITUDE DETECTOR
    int amplitude_generation = 0;
    int amplitude_token = 0;

    function automatic real swing_now();
        if (!running || (^tail) === 1'bx) return 0.0;
        return swing_scale * swing_v[tail] * (1.0 + swing_per_c * (temperature - 25.0));
    endfunction

    task automatic set_swing_scale(input real scale);
        swing_scale = scale;
        amplitude_changed();
    endtask

    real enable_ready = 0.0;   // ps, when the trough hold has settled

    task automatic amplitude_changed();
        real wait_ps;
        amplitude_generation++;
        wait_ps = enable_ready - $realtime;
        if (wait_ps < AmplitudeDelay) wait_ps = AmplitudeDelay;
        amplitude_token <= #(wait_ps) amplitude_generation;
    endtask

    always @(tail or running or amp_en) amplitude_changed();

    // Called after the change above as well, so the settle holds whichever block runs first
    always @(posedge amp_en) begin
        enable_ready = $realtime + EnableDelay;
        amp_low = 1'b0;
        amp_high = 1'b1;
        amplitude_changed();
    end

    always @(amplitude_token) begin
        if (amplitude_token == amplitude_generation) begin
            amp_low  = amp_en === 1'b1 && swing_now() < WindowLow;
            amp_high = amp_en === 1'b1 && swing_now() > WindowHigh;
        end
    end

    initial begin
        amp_low = 1'b0;
        amp_high = 1'b0;
    end

endmodule
