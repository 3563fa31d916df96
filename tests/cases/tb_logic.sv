// Closes pll_control's loops around the phase-domain model and checks every case's outcome.
`timescale 1ps / 1fs

module tb_logic;

    // PINS
    logic        ref_clk = 1'b0;
    logic        enable;             // driven low at time 0, so the asynchronous resets see an edge
    logic        stby = 1'b0;
    logic        spi_sclk = 1'b0;
    logic        spi_csn = 1'b1;
    logic        spi_mosi = 1'b0;
    logic        spi_miso;
    logic        up;
    logic        div32;
    logic        div64;
    logic        amp_low;
    logic        amp_high;
    `include "control_outputs.svh"

    pll_control dut (
        .ref_clk, .enable, .stby, .up, .div64, .amp_low, .amp_high,
        .spi_sclk, .spi_csn, .spi_mosi, .spi_miso, .clk_logic,
        .fine, .therm, .bin, .tail, .sel_low, .sel_acq, .div_preset,
        .bias_en, .tail_en, .bank_en, .amp_en, .lock, .error
    );

    pll_model model (.*);

    // STATES OF THE SEQUENCER
    `include "sequencer_states.svh"

    // RUN LENGTHS (reference cycles)
    localparam int ColdLimit = 12500;       // 83 us at 150 MHz, beyond the 80 us cold-lock limit
    localparam int RangeLimit = 25000;      // two searches and an acquisition
    localparam int RelockLimit = 15000;
    localparam int WakeLimit = 3000;
    localparam int HoldCycles = 512;        // lock judged over this run
    localparam int ErrorHold = 1000;
    localparam real ColdLockLimitUs = 80.0;
    localparam real RelockLimitUs = 2.0;
    localparam real WanderLimitPs = 50.0;
    localparam real SpiHalf = 80e3;         // ps, six logic cycles

    int unsigned seed = 32'd20261222;
    string suffix = "";          // names the cases of the curved drift runs
    bit    assumed_curve = 1'b0;  // the curve is assumed, not measured
    bit    window_on = 1'b1;     // code window check in the cold locks

    // REFERENCE
    // A pause lengthens the next low phase, so the reference stops with its rising edges missing.
    real ref_hz = 150e6;
    real next_edge = 0.0;
    real pause_ps = 0.0;
    real pause_start = 0.0;     // when the first missing rising edge was due
    real pause_drop = 0.0;      // first fall of the lock flag after it

    initial forever begin
        next_edge += 0.5e12 / ref_hz;
        if (!ref_clk && pause_ps > 0.0) begin
            pause_start = next_edge;
            pause_drop = 0.0;
            next_edge += pause_ps;
            pause_ps = 0.0;
        end
        #(next_edge - $realtime) ref_clk = ~ref_clk;
    end

    // WATCHDOG
    localparam int WatchdogCycles = 1200000;
    int reference_cycles = 0;

    always @(posedge ref_clk) begin
        reference_cycles++;
        if (reference_cycles > WatchdogCycles) $fatal(1, "watchdog: %0d reference cycles", WatchdogCycles);
    end

    // MONITORS
    int lock_rises = 0;
    int error_rises = 0;
    int lock_with_error = 0;
    int unknown_outputs = 0;
    int coarse_jumps = 0;
    int search_cycles = 0;
    int div32_rises = 0;
    int previous_coarse = -1;

    // The lock flag needs one window of 32 decisions in low gear
    int early_locks = 0;
    int locked_since = 0;
    logic [3:0] previous_state = 4'd0;

    always @(posedge ref_clk) begin
        if (state == Locked && previous_state != Locked) locked_since = reference_cycles;
        previous_state = state;
    end

    // Decisions spent in MIDDLE on the way from ACQUIRE to LOCKED
    int middle_entry = -1;
    int middle_worst = 0;
    logic [3:0] middle_previous = 4'd0;

    always @(posedge ref_clk) begin
        if (state == Middle && middle_previous == Acquire) begin
            middle_entry = model.detector_decisions;
        end else if (state == Locked && middle_previous == Middle && middle_entry >= 0) begin
            if (model.detector_decisions - middle_entry > middle_worst)
                middle_worst = model.detector_decisions - middle_entry;
            middle_entry = -1;
        end
        middle_previous = state;
    end

    always @(posedge lock) begin
        lock_rises++;
        if (state != Locked || reference_cycles - locked_since < 32) early_locks++;
    end
    always @(posedge error) error_rises++;

    real lock_fall_time = 0.0;
    real lock_rise_time = 0.0;
    always @(negedge lock) begin
        lock_fall_time = $realtime;
        if (pause_drop == 0.0 && $realtime > pause_start) pause_drop = $realtime;
    end
    always @(posedge lock) lock_rise_time = $realtime;
    always @(posedge div32) div32_rises++;

    always @(posedge ref_clk) begin
        if ($realtime > 1e3 && (^{clk_logic, fine, therm, bin, tail, sel_low, sel_acq, div_preset, bias_en, tail_en,
                                  bank_en, amp_en, lock, error, spi_miso}) === 1'bx)
            unknown_outputs++;
        if (lock === 1'b1 && error === 1'b1) lock_with_error++;
    end

    // With the loop closed a coarse step moves by one code, never across the band
    logic previous_closed = 1'b0;

    function automatic bit closed(input logic [3:0] code);
        return code == Acquire || code == Middle || code == Locked;
    endfunction

    always @(posedge clk_logic) begin
        if (previous_closed && closed(state) && previous_coarse >= 0
            && (model.coarse_code() - previous_coarse) ** 2 > 1)
            coarse_jumps++;
        previous_coarse = model.coarse_code();
        previous_closed = closed(state);
        if (state == Search) search_cycles++;
    end

    // CASE RECORDS
    int    failures = 0;
    int    out_of_range_misses = 0;
    int    out_of_range_cases = 0;
    real   cold_lock_worst_us = 0.0;
    int    relock_decisions_worst = 0;
    real   relock_worst_us = 0.0;
    real   relock_measured_worst_us = 0.0;  // on the measured drift curve
    real   relock_curve_worst_us = 0.0;   // on the assumed curved drift
    real   relock_any_worst_us = 0.0;     // also the wakes outside the relock conditions
    string only = "";

    int mark_lock_rises, mark_error_rises, mark_lock_with_error, mark_unknown, mark_jumps, mark_search;
    int mark_codes, mark_bank_off, mark_early;

    task automatic case_begin();
        mark_lock_rises = lock_rises;
        mark_error_rises = error_rises;
        mark_lock_with_error = lock_with_error;
        mark_unknown = unknown_outputs;
        mark_jumps = coarse_jumps;
        mark_search = search_cycles;
        mark_codes = model.unknown_codes;
        mark_bank_off = model.bank_off_edges;
        mark_early = early_locks;
    endtask

    // Every case also fails on an unknown output, lock with error, a coarse jump in closed loop, an early lock
    // flag, an unknown code at the oscillator or a running tank with the bank supply gated off
    task automatic case_end(input string name, input bit pass, input string detail);
        string extra = "";
        if (unknown_outputs != mark_unknown)
            extra = {extra, $sformatf(" unknown_outputs=%0d", unknown_outputs - mark_unknown)};
        if (lock_with_error != mark_lock_with_error)
            extra = {extra, $sformatf(" lock_with_error=%0d", lock_with_error - mark_lock_with_error)};
        if (coarse_jumps != mark_jumps)
            extra = {extra, $sformatf(" coarse_jumps=%0d", coarse_jumps - mark_jumps)};
        if (model.unknown_codes != mark_codes)
            extra = {extra, $sformatf(" unknown_codes=%0d", model.unknown_codes - mark_codes)};
        if (early_locks != mark_early)
            extra = {extra, $sformatf(" early_locks=%0d", early_locks - mark_early)};
        if (model.bank_off_edges != mark_bank_off)
            extra = {extra, $sformatf(" bank_off_edges=%0d", model.bank_off_edges - mark_bank_off)};
        if (extra != "") pass = 0;
        if (!pass) failures++;
        $display("case %s %s %s%s", name, pick(pass, "pass", "fail"), detail, extra);
    endtask

    // Icarus pads string literals chosen by a conditional operator to one width, so strings are chosen here
    function automatic string pick(input bit condition, input string chosen, input string other);
        if (condition) return chosen;
        return other;
    endfunction

    function automatic string outcome_name(input int outcome);
        case (outcome)
            1:       return "lock";
            2:       return "error";
            default: return "time-out";
        endcase
    endfunction

    function automatic bit selected(input string group);
        return only == "" || only == group;
    endfunction

    // SPI
    task automatic spi_frame(input bit write, input logic [6:0] address, input logic [15:0] data,
                             output logic [15:0] reply);
        logic [23:0] frame;
        frame = {write, address, data};
        reply = '0;
        spi_csn = 1'b0;
        #(SpiHalf);
        for (int k = 23; k >= 0; k--) begin
            spi_mosi = frame[k];
            #(SpiHalf) spi_sclk = 1'b1;
            if (k < 16) reply[k] = spi_miso;
            #(SpiHalf) spi_sclk = 1'b0;
        end
        #(SpiHalf) spi_csn = 1'b1;
        spi_mosi = 1'b0;
        #(SpiHalf);
    endtask

    task automatic spi_write(input logic [6:0] address, input logic [15:0] data);
        logic [15:0] reply;
        spi_frame(1'b1, address, data, reply);
    endtask

    task automatic spi_read(input logic [6:0] address, output logic [15:0] data);
        spi_frame(1'b0, address, 16'd0, data);
    endtask

    // ERROR CAUSES IN STATUS
    localparam int CauseSearch = 1;
    localparam int CauseEndCode = 2;
    localparam int CauseWindow = 3;
    localparam int CauseTail = 4;
    localparam int CauseReference = 5;

    function automatic string cause_name(input int cause);
        case (cause)
            0:              return "none";
            CauseSearch:    return "search";
            CauseEndCode:   return "end_code";
            CauseWindow:    return "code_window";
            CauseTail:      return "tail_window";
            CauseReference: return "reference";
            default:        return $sformatf("cause%0d", cause);
        endcase
    endfunction

    task automatic read_cause(output int cause);
        logic [15:0] status;
        spi_read(7'h00, status);
        cause = status[9:7];
    endtask

    // CODES AND FREQUENCIES
    // The coarse code whose fine code for the target lies nearest mid-range, as the search would choose
    function automatic int code_for(input real target_hz, input real celsius);
        int  best = -1;
        real best_fine = 128.0;
        real needed;
        for (int c = 0; c < 64; c++) begin
            needed = fine_for(target_hz, celsius, c);
            if (needed >= 0.0 && needed <= 255.0 && (best < 0 || (needed - 128.0) ** 2 < (best_fine - 128.0) ** 2)) begin
                best = c;
                best_fine = needed;
            end
        end
        if (best < 0) best = target_hz > model.frequency_of(0, 255.0, celsius) ? 0 : 63;
        return best;
    endfunction

    // At the tail code the search would choose there, or at a given one
    function automatic real fine_for(input real target_hz, input real celsius, input int coarse,
                                     input int tail_code = -1);
        if (tail_code >= 0)
            return 128.0 + (target_hz - model.frequency_at(coarse, 128.0, celsius, tail_code)) / model.lsb_at(coarse);
        return 128.0 + (target_hz - model.frequency_of(coarse, 128.0, celsius)) / model.lsb_at(coarse);
    endfunction

    function automatic logic [15:0] window_code(input real reference, input real celsius);
        int  coarse;
        real fine_code;
        coarse = code_for(32.0 * reference, celsius);
        fine_code = fine_for(32.0 * reference, celsius, coarse);
        fine_code = fine_code < 0.0 ? 0.0 : fine_code > 255.0 ? 255.0 : fine_code;
        return {2'b00, 6'(coarse), 8'($rtoi(fine_code + 0.5))};
    endfunction

    // STEPS
    task automatic cycles(input int count);
        repeat (count) @(posedge ref_clk);
    endtask

    // Waits for lock (1) or error (2) for at most limit reference cycles
    task automatic wait_outcome(input int limit, output int outcome, output int spent);
        outcome = 0;
        for (spent = 0; spent < limit; spent++) begin
            @(posedge ref_clk);
            if (error === 1'b1) begin
                outcome = 2;
                break;
            end
            if (lock === 1'b1) begin
                outcome = 1;
                break;
            end
        end
    endtask

    task automatic wait_error(input int limit, output bit seen, output int spent);
        seen = 0;
        for (spent = 0; spent < limit && !seen; spent++) begin
            @(posedge ref_clk);
            seen = error === 1'b1;
        end
    endtask

    task automatic wait_state(input logic [3:0] wanted, input int limit, output bit reached);
        reached = 0;
        // reference edges, since the logic clock stops in standby
        for (int k = 0; k < limit && !reached; k++) begin
            repeat (2) @(posedge ref_clk);
            reached = state == wanted;
        end
    endtask

    // Lock held with no error, one divided cycle per reference cycle and the phase within WanderLimitPs
    task automatic judge_lock(output bit held, output string detail);
        int  start_edges;
        int  count_error;
        real wander = 0.0;
        real error_ps;
        held = 1;
        start_edges = div32_rises;
        repeat (HoldCycles) begin
            @(posedge ref_clk);
            if (lock !== 1'b1 || error !== 1'b0) held = 0;
            error_ps = model.frequency > 0.0 ? model.phase_error() * 32.0 / model.frequency * 1e12 : 1e6;
            if (error_ps < 0) error_ps = -error_ps;
            if (error_ps > wander) wander = error_ps;
        end
        count_error = div32_rises - start_edges - HoldCycles;
        if (count_error > 1 || count_error < -1 || wander > WanderLimitPs) held = 0;
        detail = $sformatf("coarse=%0d fine=%0d wander_ps=%.1f count_error=%0d", model.coarse_code(), fine,
                           wander, count_error);
    endtask

    real power_up_time;
    bit  tail_trims = 1'b1;    // the tail codes chosen at T1 and T2, as test reads them from STATUS

    // Window margin as test would write it: the reset value's 16 LSB for the trims, plus the largest departure
    // of the drift at the tail code the search chooses from the straight line through the trim temperatures, in
    // the smallest fine LSB of the bank
    function automatic logic [15:0] window_margin();
        real line;
        real departure;
        real worst;
        real lsb;
        worst = 0.0;
        lsb = model.fine_lsb_hz;
        for (int k = 0; k < 64; k++)
            if (model.fine_lsb_hz * model.fine_scale[k] < lsb) lsb = model.fine_lsb_hz * model.fine_scale[k];
        for (int celsius = -40; celsius <= 125; celsius++) begin
            line = model.settled_drift(-40.0) + (model.settled_drift(125.0) - model.settled_drift(-40.0))
                   * (celsius + 40) / 165.0;
            departure = model.settled_drift(real'(celsius)) - line;
            if (departure < 0.0) departure = -departure;
            if (departure > worst) worst = departure;
        end
        return 16'(16 + $rtoi(worst / lsb + 0.999));
    endfunction

    // Without registers the reset values stand (25 C, no code window), so no SPI frame runs during BIAS
    task automatic power_up(input real reference, input real celsius, input bit window, input bit registers = 1);
        logic [15:0] control;
        enable = 1'b0;
        stby = 1'b0;
        ref_hz = reference;
        model.set_temperature(celsius);
        cycles(16);
        #1234.5 enable = 1'b1;          // asynchronous to the reference
        power_up_time = $realtime;
        cycles(8);
        if (!registers) return;
        // TAIL_START goes first, since the tail search begins after BIAS
        if (model.tail_start != 4) spi_write(7'h08, 16'(model.tail_start));
        spi_write(7'h09, 16'($rtoi(celsius)));
        spi_write(7'h0C, window_code(147e6, -40.0));
        spi_write(7'h0D, window_code(153e6, -40.0));
        spi_write(7'h0E, window_code(147e6, 125.0));
        spi_write(7'h0F, window_code(153e6, 125.0));
        spi_write(7'h10, window_margin());
        if (tail_trims) spi_write(7'h13, 16'({4'(model.tail_chosen(125.0)), 4'(model.tail_chosen(-40.0))}));
        if (window) begin
            spi_read(7'h03, control);
            spi_write(7'h03, control | 16'd1);
        end
    endtask

    task automatic ramp_temperature(input real celsius, input int cycles_per_degree);
        real from = model.temperature;
        int  degrees = $rtoi(celsius > from ? celsius - from : from - celsius);
        for (int k = 1; k <= degrees; k++) begin
            cycles(cycles_per_degree);
            model.set_temperature(from + (celsius > from ? k : -k));
        end
    endtask

    // COLD LOCK
    task automatic cold_lock(input real reference, input real celsius, output bit locked);
        int    outcome;
        int    spent;
        bit    held;
        real   lock_us;
        string detail;
        string name;
        if (celsius < 0) name = $sformatf("cold_lock_%0d_m%0d", $rtoi(reference / 1e6 + 0.5), $rtoi(-celsius));
        else             name = $sformatf("cold_lock_%0d_%0d", $rtoi(reference / 1e6 + 0.5), $rtoi(celsius));
        name = {name, suffix};
        case_begin();
        power_up(reference, celsius, window_on);
        wait_outcome(ColdLimit, outcome, spent);
        lock_us = ($realtime - power_up_time) * 1e-6;
        if (outcome != 1) begin
            case_end(name, 0, $sformatf("no lock: %s after %.1f us, state %s", outcome_name(outcome),
                                        lock_us, state_name(state)));
            locked = 0;
            return;
        end
        if (lock_us > cold_lock_worst_us) cold_lock_worst_us = lock_us;
        judge_lock(held, detail);
        locked = held && lock_us <= ColdLockLimitUs && error_rises == mark_error_rises;
        case_end(name, locked, $sformatf("lock_us=%.2f %s%s", lock_us, detail,
                                         pick(held, "", " lock not held")));
    endtask

    // WAKE
    // Standby for a while, the temperature moved while asleep and written by the radio, then wake. The decisions
    // and the time from wake to the lock flag are counted. The dividers' restart phase steps through the d2
    // period, two oscillator cycles, from one wake to the next.
    localparam int RestartPhases = 8;
    int  restart_index = 0;
    int  shift_coarse = 0;       // coarse code moved by the last wake's shift
    int  shift_fine = 0;         // fine code moved by the last wake's shift
    bit  expect_no_shift = 0;
    bit  expect_tail_move = 0;

    function automatic real next_restart_phase();
        real value;
        value = 2.0 * real'((restart_index * 3) % RestartPhases) / RestartPhases;
        restart_index++;
        return value;
    endfunction

    // Codes before sleep and once WAKE has applied its shift
    // The tail code is taken once WAKE has restored it from the drift table and again after the amplitude read
    int  tail_restored = 0;
    int  tail_read = 0;

    task automatic watch_shift(input int coarse_before, input int fine_before);
        bit reached;
        wait_state(Wake, 400, reached);
        repeat (4) @(posedge clk_logic);
        tail_restored = tail;
        wait_state(Acquire, 400, reached);
        tail_read = tail;
        shift_coarse = model.coarse_code() - coarse_before;
        shift_fine = fine - fine_before;
    endtask

    // Relock from the falling edge of stby; counted wakes make relock_worst_us
    task automatic relock_from_wake(input string name, input bit counted, input real restart, input int tail_before,
                                    input int coarse_before, input int fine_before, input string prefix);
        int    decisions;
        int    outcome;
        int    spent;
        int    tail_moved;
        bit    held;
        real   relock_us;
        real   wake_time;
        string detail;
        model.restart_phase = restart;
        #777 stby = 1'b0;
        wake_time = $realtime;
        decisions = model.detector_decisions;
        fork
            watch_shift(coarse_before, fine_before);
            wait_outcome(WakeLimit, outcome, spent);
        join
        decisions = model.detector_decisions - decisions;
        relock_us = ($realtime - wake_time) * 1e-6;
        model.restart_phase = 0.0;
        if (outcome != 1) begin
            case_end(name, 0, $sformatf("%sno relock: %s after %.2f us, state %s", prefix, outcome_name(outcome),
                                        relock_us, state_name(state)));
            return;
        end
        if (assumed_curve) begin
            if (counted && relock_us > relock_curve_worst_us) relock_curve_worst_us = relock_us;
        end else begin
            if (counted && decisions > relock_decisions_worst) relock_decisions_worst = decisions;
            if (counted && relock_us > relock_worst_us) relock_worst_us = relock_us;
            if (counted && model.drift_points > 0 && relock_us > relock_measured_worst_us)
                relock_measured_worst_us = relock_us;
        end
        if (relock_us > relock_any_worst_us) relock_any_worst_us = relock_us;
        judge_lock(held, detail);
        tail_moved = tail_read - tail_restored;
        case_end(name, held && search_cycles == mark_search && error_rises == mark_error_rises
                 && tail_moved * tail_moved <= 1 && tail == tail_read && (!counted || relock_us <= RelockLimitUs)
                 && (!expect_tail_move || tail_moved != 0)
                 && (!expect_no_shift || (shift_coarse == 0 && shift_fine * shift_fine <= 1)),
                 $sformatf("%sdecisions=%0d relock_us=%.2f restart=%.3f shift=%0d/%0d tail %0d to %0d (restored %0d) %s%s",
                           prefix, decisions, relock_us, restart, shift_coarse, shift_fine, tail_before, tail,
                           tail_restored, detail,
                           pick(search_cycles == mark_search, "", " searched again")));
    endtask

    task automatic wake(input string name, input real celsius, input real release_offset = 0.0,
                        input bit counted = 1, input bit write = 1);
        int    tail_before;
        int    coarse_before;
        int    fine_before;
        bit    reached;
        real   restart;
        case_begin();
        tail_before = tail;
        coarse_before = model.coarse_code();
        fine_before = fine;
        restart = next_restart_phase();
        stby = 1'b1;
        wait_state(Standby, 200, reached);
        cycles(150);
        model.set_temperature(celsius);
        if (write) spi_write(7'h09, 16'($rtoi(celsius)));
        model.release_phase = release_offset;
        cycles(150);
        if (!reached) begin
            case_end(name, 0, "standby never entered");
            stby = 1'b0;
            return;
        end
        relock_from_wake(name, counted, restart, tail_before, coarse_before, fine_before, "");
        model.release_phase = 0.0;
    endtask

    // A second stby while WAKE applies its shift: the loop goes back to sleep with the shifted codes and the
    // wake temperature stored, and the next wake predicts from there
    task automatic wake_interrupted(input string name, input real celsius, input real again, input int delay);
        int    tail_before;
        int    coarse_before;
        int    fine_before;
        int    coarse_woken;
        int    tail_asleep;         // each wake may move the tail code by one
        bit    reached;
        bit    slept;
        real   restart;
        string prefix;
        case_begin();
        tail_before = tail;
        coarse_before = model.coarse_code();
        fine_before = fine;
        restart = next_restart_phase();
        stby = 1'b1;
        wait_state(Standby, 200, reached);
        cycles(150);
        model.set_temperature(celsius);
        spi_write(7'h09, 16'($rtoi(celsius)));
        cycles(150);
        #777 stby = 1'b0;
        wait_state(Wake, 50, slept);
        repeat (delay) @(posedge clk_logic);
        #333 stby = 1'b1;
        coarse_woken = model.coarse_code();
        wait_state(Standby, 400, slept);
        tail_asleep = tail;
        cycles(150);
        model.set_temperature(again);
        spi_write(7'h09, 16'($rtoi(again)));
        cycles(150);
        if (!reached || !slept) begin
            case_end(name, 0, $sformatf("standby %s", pick(reached, "not entered again", "never entered")));
            stby = 1'b0;
            return;
        end
        prefix = $sformatf("fine %0d at coarse %0d, stby again %0d cycles into WAKE at coarse %0d, ", fine_before,
                           coarse_before, delay, coarse_woken);
        relock_from_wake(name, 1'b1, restart, tail_asleep, model.coarse_code(), fine, prefix);
    endtask

    // Restart phase over the d2 period, on wakes without drift
    task automatic restart_sweep(input string name);
        bit    reached;
        int    outcome;
        int    spent;
        real   phase;
        real   relock_us;
        real   worst_us = 0.0;
        real   worst_phase = 0.0;
        real   wake_time;
        bit    pass = 1;
        case_begin();
        for (int k = 0; k < RestartPhases; k++) begin
            phase = 2.0 * real'(k) / RestartPhases;
            stby = 1'b1;
            wait_state(Standby, 200, reached);
            cycles(200);
            model.restart_phase = phase;
            #777 stby = 1'b0;
            wake_time = $realtime;
            wait_outcome(WakeLimit, outcome, spent);
            relock_us = ($realtime - wake_time) * 1e-6;
            model.restart_phase = 0.0;
            if (!reached || outcome != 1) pass = 0;
            if (relock_us > worst_us) begin
                worst_us = relock_us;
                worst_phase = phase;
            end
            cycles(200);
        end
        if (worst_us > relock_worst_us) relock_worst_us = worst_us;
        if (worst_us > relock_any_worst_us) relock_any_worst_us = worst_us;
        case_end(name, pass && worst_us <= RelockLimitUs && search_cycles == mark_search
                 && error_rises == mark_error_rises,
                 $sformatf("%0d phases, worst relock_us=%.2f at restart=%.3f", RestartPhases, worst_us, worst_phase));
    endtask

    // The radio's controller writes the present temperature while the loop sleeps
    task automatic register_write_in_standby();
        int          outcome;
        int          spent;
        logic [15:0] present;
        logic [15:0] read_back;
        case_begin();
        spi_read(7'h09, present);
        stby = 1'b1;
        cycles(300);
        spi_write(7'h09, present + 16'd5);
        cycles(100);
        #777 stby = 1'b0;
        wait_outcome(WakeLimit, outcome, spent);
        spi_read(7'h09, read_back);
        case_end("register_write_in_standby", read_back == present + 16'd5 && outcome == 1,
                 $sformatf("temperature register %0d, %0d written while asleep, %0d read after wake, then %s",
                           $signed(present), $signed(present + 16'd5), $signed(read_back), outcome_name(outcome)));
        spi_write(7'h09, present);
    endtask

    // WAKE NEAR AN END OF THE FINE RANGE
    // The reference is ramped in lock until the fine code sits near one end, with the low-gear step raised to the
    // middle gear's for the ramp so the loop can follow it. The drift while asleep then needs a code beyond that
    // end, so the wake must recentre the fine code on the learned step without a search.
    task automatic wake_near_end(input string name, input real fine_code, input real degrees,
                                 input bit interrupt = 0);
        int    code;
        int    fine_before;
        real   start_c;
        real   end_c;
        case_begin();
        code = model.coarse_code();
        start_c = model.temperature;
        end_c = start_c + (fine_code - real'(fine)) * model.lsb_at(code) / -model.drift_hz_per_c;
        spi_write(7'h06, 16'd32);
        for (int k = 1; k <= 100; k++) begin
            model.set_temperature(start_c + (end_c - start_c) * k / 100.0);
            cycles(40);
        end
        spi_write(7'h09, 16'($rtoi(model.temperature)));
        spi_write(7'h06, 16'd1);
        cycles(1000);
        fine_before = fine;
        if (lock !== 1'b1 || model.coarse_code() != code || lock_rises != mark_lock_rises) begin
            case_end(name, 0, $sformatf("lock not held at coarse %0d on the drift to fine %.0f: coarse %0d, state %s",
                                        code, fine_code, model.coarse_code(), state_name(state)));
            return;
        end
        if (interrupt) begin
            // The carry moves the coarse code in the first cycles of WAKE
            wake_interrupted(name, model.temperature + degrees, model.temperature + degrees - 5.0, 2);
        end else begin
            wake(name, model.temperature + degrees);
        end
    endtask

    // TAIL MOVES ON WAKE
    // Without tail trims every filled drift-table entry holds the code of the cold lock. From TAIL_START at 4 the
    // search stops at the lowest code inside the amplitude window, which reads low once warmed, and from 12 at the
    // highest, which reads high once cooled. A wake near the lock's own temperature restores a learned entry, so
    // its move is served by the tail step. A wake about 40 C away restores a filled entry and moves towards the code
    // the trims' line stands for, with no integral move. Without the tail trims that wake is outside the relock
    // conditions, since the line and the kept code part by up to a tail step.
    task automatic tail_moves(input string name, input int start_code, input real from, input real near,
                              input real far);
        bit locked;
        tail_trims = 1'b0;
        model.tail_start = start_code;
        suffix = {"_before_", name};
        cold_lock(150e6, from, locked);
        suffix = "";
        if (locked) begin
            expect_tail_move = 1'b1;
            wake({name, "_learned_entry"}, near);
            wake({name, "_filled_entry"}, far, 0.0, 1'b0);
            expect_tail_move = 1'b0;
        end else begin
            case_end({name, "_learned_entry"}, 0, "no lock to start from");
            case_end({name, "_filled_entry"}, 0, "no lock to start from");
        end
        tail_trims = 1'b1;
        model.tail_start = 4;
    endtask

    // REFERENCE STEPS
    task automatic step_in_lock(input real reference);
        int    outcome;
        int    spent;
        int    dropped;
        bit    held;
        string detail;
        case_begin();
        ref_hz = reference;
        dropped = 0;
        for (int k = 0; k < RelockLimit && lock === 1'b1; k++) begin
            @(posedge ref_clk);
            dropped = k;
        end
        wait_outcome(RelockLimit, outcome, spent);
        if (outcome != 1) begin
            case_end("ref_step_in_lock", 0, $sformatf("no relock at %.0f MHz: %s, state %s", reference / 1e6,
                                                     outcome_name(outcome), state_name(state)));
            return;
        end
        judge_lock(held, detail);
        case_end("ref_step_in_lock", held && error_rises == mark_error_rises,
                 $sformatf("lock_dropped_after=%0d relock_us=%.2f %s", dropped,
                           spent / reference * 1e6, detail));
    endtask

    task automatic step_in_standby(input real reference);
        int    outcome;
        int    spent;
        bit    held;
        bit    later;
        real   wake_time;
        string detail;
        string after;
        case_begin();
        stby = 1'b1;
        cycles(300);
        ref_hz = reference;
        cycles(300);
        #777 stby = 1'b0;
        wake_time = $realtime;
        wait_outcome(RelockLimit, outcome, spent);
        if (outcome != 1) begin
            case_end("ref_step_in_standby", 0, $sformatf("no relock at %.0f MHz: %s, state %s", reference / 1e6,
                                                        outcome_name(outcome), state_name(state)));
            return;
        end
        judge_lock(held, detail);
        detail = $sformatf("relock_us=%.2f %s", spent / reference * 1e6, detail);

        // A lock flag at the wrong frequency is followed to the next lock, to show how the loop recovers
        if (!held) begin
            for (int k = 0; k < RelockLimit && lock === 1'b1; k++) @(posedge ref_clk);
            wait_outcome(RelockLimit, outcome, spent);
            if (outcome == 1) judge_lock(later, after);
            detail = $sformatf("%s, lock flag at the wrong frequency; next %s after %.2f us from wake%s%s", detail,
                               outcome_name(outcome), ($realtime - wake_time) * 1e-6, pick(outcome == 1, " ", ""),
                               pick(outcome == 1, after, ""));
        end
        case_end("ref_step_in_standby", held && error_rises == mark_error_rises, detail);
    endtask

    // OUT OF RANGE
    // The error flag must rise and lock must never be reported, and both must hold
    // The cause in STATUS must be the expected one, or the second where either can stop the loop
    task automatic out_of_range(input string name, input real reference, input bit window, input real celsius = 25.0,
                                input int expected = CauseSearch, input int other = CauseSearch);
        int  outcome;
        int  spent;
        int  cause = 0;
        bit  pass;
        bit  stayed = 1;
        case_begin();
        out_of_range_cases++;
        power_up(reference, celsius, window);
        wait_outcome(RangeLimit, outcome, spent);
        if (outcome == 2) begin
            repeat (ErrorHold) begin
                @(posedge ref_clk);
                if (error !== 1'b1 || lock !== 1'b0) stayed = 0;
            end
            read_cause(cause);
        end
        pass = outcome == 2 && stayed && lock_rises == mark_lock_rises;
        if (!pass) out_of_range_misses++;
        case_end(name, pass && (cause == expected || cause == other),
                 $sformatf("reference_mhz=%.2f window=%0d outcome=%s after %0d cycles lock_rises=%0d cause=%s",
                           reference / 1e6, window, outcome_name(outcome), spent, lock_rises - mark_lock_rises,
                           cause_name(cause)));
    endtask

    // STOPPED REFERENCE
    // The reference stops for a whole number of its periods (in phase) or half a period more, from lock or in
    // SEARCH. A stop the watchdog sees must drop the lock flag within DropLimitNs of the first missing edge, and
    // no stop may cost a search or raise the error flag.
    localparam real DropLimitNs = 150.0;
    localparam real SeenStopNs = 400.0;      // stops at least this long are always seen
    localparam int  StopSettle = 1500;       // reference cycles after the return before lock is judged

    function automatic string stop_name(input string where, input real stop_ns, input bit half);
        return $sformatf("stop_%s_%0dns%s", where, $rtoi(stop_ns), pick(half, "_half", ""));
    endfunction

    // Returns when the reference runs again
    task automatic stop_reference(input real stop_ns, input bit half, input real resume_hz = 0.0);
        real period;
        real length;
        period = 1e12 / ref_hz;
        length = ($rtoi(stop_ns * 1e3 / period + 0.5) + (half ? 0.5 : 0.0)) * period;
        pause_ps = length;
        wait (pause_ps == 0.0);
        if (resume_hz > 0.0) ref_hz = resume_hz;
        #(pause_start + length - $realtime);
    endtask

    task automatic stop_in_lock(input real stop_ns, input bit half);
        int    outcome;
        int    spent;
        bit    held;
        bit    dropped;
        real   drop_ns = 0.0;
        real   resumed;
        real   relock_us = 0.0;
        string detail;
        string name;
        name = stop_name("lock", stop_ns, half);
        case_begin();
        if (lock !== 1'b1) begin
            case_end(name, 0, "no lock to start from");
            return;
        end
        stop_reference(stop_ns, half);
        resumed = $realtime;
        cycles(StopSettle);
        dropped = pause_drop > 0.0;
        if (dropped) drop_ns = (pause_drop - pause_start) * 1e-3;
        wait_outcome(RelockLimit, outcome, spent);
        if (outcome != 1) begin
            case_end(name, 0, $sformatf("no relock: %s, state %s", outcome_name(outcome), state_name(state)));
            return;
        end
        if (lock_rise_time > resumed) relock_us = (lock_rise_time - resumed) * 1e-6;
        judge_lock(held, detail);
        case_end(name, held && search_cycles == mark_search && error_rises == mark_error_rises
                 && (stop_ns < SeenStopNs || (dropped && drop_ns <= DropLimitNs)),
                 $sformatf("flag %s relock_us=%.2f %s%s", pick(dropped, $sformatf("dropped after %.1f ns", drop_ns),
                           "kept"), relock_us, detail, pick(search_cycles == mark_search, "", " searched again")));
    endtask

    task automatic stop_in_search(input real stop_ns, input bit half);
        int    outcome;
        int    spent;
        bit    held;
        bit    reached;
        real   lock_us;
        string detail;
        string name;
        name = stop_name("search", stop_ns, half);
        case_begin();
        power_up(150e6, 25.0, window_on);
        wait_state(Search, ColdLimit, reached);
        if (!reached) begin
            case_end(name, 0, $sformatf("SEARCH never reached, state %s", state_name(state)));
            return;
        end
        cycles(1000 + $urandom(seed) % 2000);
        stop_reference(stop_ns, half);
        wait_outcome(ColdLimit, outcome, spent);
        lock_us = ($realtime - power_up_time) * 1e-6;
        if (outcome != 1) begin
            case_end(name, 0, $sformatf("no lock: %s after %.1f us, state %s", outcome_name(outcome), lock_us,
                                        state_name(state)));
            return;
        end
        judge_lock(held, detail);
        case_end(name, held && lock_us <= ColdLockLimitUs && error_rises == mark_error_rises,
                 $sformatf("lock_us=%.2f %s", lock_us, detail));
    endtask

    // A reference that returns at half or two thirds of its rate gives balanced decisions with div32 at a
    // multiple of it, so only the counts can refuse it
    task automatic return_at(input real resume_hz);
        int    outcome;
        int    spent;
        int    cause = 0;
        bit    low = 1;
        string name;
        name = $sformatf("return_at_%0d", $rtoi(resume_hz / 1e6 + 0.5));
        case_begin();
        if (lock !== 1'b1) begin
            case_end(name, 0, "no lock to start from");
            return;
        end
        stop_reference(500.0, 1'b0, resume_hz);
        wait_outcome(RangeLimit, outcome, spent);
        if (outcome == 2) begin
            repeat (ErrorHold) begin
                @(posedge ref_clk);
                if (error !== 1'b1 || lock !== 1'b0) low = 0;
            end
            read_cause(cause);
        end
        case_end(name, outcome == 2 && low && lock_rises == mark_lock_rises && lock_fall_time > pause_start
                 && cause == CauseSearch,
                 $sformatf("outcome=%s after %0d cycles lock_rises=%0d cause=%s", outcome_name(outcome), spent,
                           lock_rises - mark_lock_rises, cause_name(cause)));
        ref_hz = 150e6;
    endtask

    // Edges 100 ns apart trip the watchdog every few edges, so every window is discarded
    task automatic slow_reference();
        int  outcome;
        int  spent;
        int  cause = 0;
        bit  low = 1;
        case_begin();
        out_of_range_cases++;
        power_up(10e6, 25.0, 1'b0, 1'b0);
        wait_outcome(RangeLimit, outcome, spent);
        if (outcome == 2) begin
            repeat (ErrorHold / 10) begin
                @(posedge ref_clk);
                if (error !== 1'b1 || lock !== 1'b0) low = 0;
            end
            read_cause(cause);
        end
        if (!(outcome == 2 && low && lock_rises == mark_lock_rises)) out_of_range_misses++;
        case_end("reference_10", outcome == 2 && low && lock_rises == mark_lock_rises && cause == CauseReference,
                 $sformatf("outcome=%s after %.1f us lock_rises=%0d cause=%s", outcome_name(outcome),
                           ($realtime - power_up_time) * 1e-6, lock_rises - mark_lock_rises, cause_name(cause)));
        ref_hz = 150e6;
    endtask

    task automatic stopped_reference();
        bit  locked;
        real stops [0:4] = '{15.0, 30.0, 56.0, 100.0, 500.0};
        suffix = "_before_stops";
        cold_lock(150e6, 25.0, locked);
        suffix = "";
        foreach (stops[k]) begin
            stop_in_lock(stops[k], 1'b0);
            stop_in_lock(stops[k], 1'b1);
        end
        return_at(75e6);
        suffix = "_before_return";
        cold_lock(150e6, 25.0, locked);
        suffix = "";
        return_at(100e6);
        foreach (stops[k]) begin
            stop_in_search(stops[k], 1'b0);
            stop_in_search(stops[k], 1'b1);
        end
        slow_reference();
    endtask

    task automatic stby_in_error();
        bit stayed = 1;
        case_begin();
        if (error !== 1'b1) begin
            case_end("stby_in_ERROR", 0, "no error state to start from");
            return;
        end
        cycles($urandom(seed) % 200);
        stby = 1'b1;
        cycles(50 + $urandom(seed) % 300);
        stby = 1'b0;
        repeat (ErrorHold) begin
            @(posedge ref_clk);
            if (error !== 1'b1 || lock !== 1'b0) stayed = 0;
        end
        case_end("stby_in_ERROR", stayed && lock_rises == mark_lock_rises,
                 $sformatf("error held=%0d lock_rises=%0d", stayed, lock_rises - mark_lock_rises));
    endtask

    // START WITHOUT A TAIL CODE
    // Every tail code reads below the amplitude window, so START must end in ERROR without lock
    task automatic start_no_tail_code();
        bit  seen;
        int  spent;
        int  cause = 0;
        bit  stayed = 1;
        case_begin();
        model.set_swing_scale(0.5);
        power_up(150e6, 25.0, 1'b0, 1'b0);
        wait_error(ColdLimit, seen, spent);
        if (seen) begin
            repeat (ErrorHold) begin
                @(posedge ref_clk);
                if (error !== 1'b1 || lock !== 1'b0) stayed = 0;
            end
            read_cause(cause);
        end
        model.set_swing_scale(1.0);
        case_end("start_no_tail_code", seen && stayed && lock_rises == mark_lock_rises && cause == CauseTail,
                 $sformatf("%s after %0d cycles, tail %0d, lock_rises=%0d cause=%s", pick(seen, "error", "no error"),
                           spent, tail, lock_rises - mark_lock_rises, cause_name(cause)));
    endtask

    // STANDBY PULSES IN EVERY STATE
    // Each pulse lands at a seeded offset into its state. The case passes when the sequencer then reaches the
    // next state that the chain waits for, and the last when it locks.
    task automatic pulse_in(input logic [3:0] wanted, input int offset_bound, input int length_bound,
                            input logic [3:0] next, input int limit);
        bit          reached;
        int          offset;
        int          length;
        logic [3:0]  seen;
        int          outcome;
        int          spent;
        bit          held;
        string       detail;
        string       name;
        name = {"stby_in_", state_name(wanted)};
        case_begin();
        wait_state(wanted, limit, reached);
        if (!reached) begin
            case_end(name, 0, $sformatf("state never reached, in %s", state_name(state)));
            return;
        end
        offset = $urandom(seed) % offset_bound;
        length = 1 + $urandom(seed) % length_bound;
        repeat (2 * offset) @(posedge ref_clk);
        seen = state;
        #333 stby = 1'b1;
        repeat (2 * length) @(posedge ref_clk);
        #333 stby = 1'b0;
        if (next == Locked) begin
            wait_outcome(limit, outcome, spent);
            if (outcome != 1) begin
                case_end(name, 0, $sformatf("offset=%0d length=%0d at %s, then %s, state %s", offset, length,
                                            state_name(seen), outcome_name(outcome),
                                            state_name(state)));
                return;
            end
            judge_lock(held, detail);
            case_end(name, held && error_rises == mark_error_rises,
                     $sformatf("offset=%0d length=%0d at %s, locked %s", offset, length, state_name(seen), detail));
        end else begin
            wait_state(next, limit, reached);
            case_end(name, reached && error_rises == mark_error_rises,
                     $sformatf("offset=%0d length=%0d at %s, %s %s", offset, length, state_name(seen),
                               pick(reached, "then", "never reached"), state_name(next)));
        end
    endtask

    // A pulse in STANDBY is a short low on stby while asleep
    task automatic dip_in_standby(input int limit);
        bit          reached;
        int          offset;
        int          length;
        int          outcome;
        int          spent;
        bit          held;
        string       detail;
        case_begin();
        stby = 1'b1;
        wait_state(Standby, 200, reached);
        offset = $urandom(seed) % 200;
        length = 1 + $urandom(seed) % 20;
        repeat (2 * offset) @(posedge ref_clk);
        #333 stby = 1'b0;
        repeat (2 * length) @(posedge ref_clk);
        #333 stby = 1'b1;
        cycles(200);
        stby = 1'b0;
        wait_outcome(limit, outcome, spent);
        if (!reached || outcome != 1) begin
            case_end("stby_in_STANDBY", 0, $sformatf("offset=%0d length=%0d, %s, state %s", offset, length,
                                                     pick(reached, outcome_name(outcome), "standby never entered"), state_name(state)));
            return;
        end
        judge_lock(held, detail);
        case_end("stby_in_STANDBY", held && error_rises == mark_error_rises,
                 $sformatf("offset=%0d length=%0d, locked %s", offset, length, detail));
    endtask

    task automatic stby_in_reset();
        bit quiet = 1;
        case_begin();
        enable = 1'b0;
        cycles(20);
        stby = 1'b1;
        repeat (100) begin
            @(posedge ref_clk);
            if ({bias_en, tail_en, bank_en, amp_en, lock, error} !== 6'b0) quiet = 0;
        end
        stby = 1'b0;
        cycles(20);
        case_end("stby_in_RESET", quiet && state == Reset, $sformatf("outputs quiet=%0d state %s", quiet,
                                                                    state_name(state)));
    endtask

    task automatic stby_every_state();
        stby_in_reset();
        power_up(150e6, 25.0, 1'b0, 1'b0);
        pulse_in(Bias, 300, 200, Start, 2000);
        pulse_in(Start, 20, 100, Search, 4000);
        pulse_in(Search, 3000, 200, Acquire, ColdLimit);
        pulse_in(Acquire, 100, 200, Middle, RelockLimit);
        pulse_in(Middle, 30, 200, Locked, RelockLimit);
        pulse_in(Locked, 300, 200, Locked, RelockLimit);
        dip_in_standby(RelockLimit);
        stby = 1'b1;
        cycles(300);
        stby = 1'b0;
        pulse_in(Wake, 8, 200, Locked, RelockLimit);
    endtask

    // END CODES
    // Locked at an end code, then warmed or cooled until the fine code saturates: the coarse step past the end
    // must raise the error flag without a wrap of the coarse code.
    task automatic saturation(input string name, input int end_code, input real fine_code);
        int    outcome;
        int    spent;
        real   reference;
        real   push;
        int    locked_code;
        int    cause;
        bit    pass;
        case_begin();
        reference = model.frequency_of(end_code, fine_code, 25.0) / 32.0;
        power_up(reference, 25.0, 1'b0);
        wait_outcome(ColdLimit, outcome, spent);
        locked_code = model.coarse_code();
        if (outcome != 1 || locked_code != end_code) begin
            case_end(name, 0, $sformatf("reference_mhz=%.3f: %s at coarse %0d, state %s", reference / 1e6,
                                        outcome_name(outcome), locked_code,
                                        state_name(state)));
            return;
        end

        // Drift that needs 200 LSB beyond the end of the fine range
        push = (end_code == 0 ? -1.0 : 1.0) * 200.0 * model.lsb_at(end_code) / model.drift_hz_per_c;
        fork
            ramp_temperature(25.0 + push, 100);
            wait_error(RangeLimit, pass, spent);
        join
        cause = 0;
        if (pass) begin
            repeat (ErrorHold) begin
                @(posedge ref_clk);
                if (error !== 1'b1 || lock !== 1'b0) pass = 0;
            end
            read_cause(cause);
        end
        case_end(name, pass && cause == CauseEndCode,
                 $sformatf("reference_mhz=%.3f locked at coarse %0d, pushed %.1f C: %s, coarse %0d cause=%s",
                           reference / 1e6, locked_code, push, pick(error === 1'b1, "error", "no error"),
                           model.coarse_code(), cause_name(cause)));
    endtask

    // LEARNED COARSE STEP
    // The nominal step register is set 5 LSB off the true step at the lock code. The learned step must come
    // within 2 LSB of the truth, and warming must step the coarse code exactly as often as the fine range needs,
    // without a search. Learning leaves the loop at either code, so the steps needed are counted from where it
    // locked.
    task automatic learned_step();
        int          code;
        real         reference;
        real         true_below;
        real         true_above;
        real         learned;
        int          nominal;
        int          outcome;
        int          spent;
        int          first_code;
        int          searched;
        bit          held;
        bit          pass;
        int          expected_code;
        real         warmed;
        logic [15:0] reply;
        string       detail;
        case_begin();

        // The step is learned towards either neighbour, whose steps differ by about 5 LSB here, so the register is
        // set 5 LSB above the larger
        code = 29;
        reference = model.frequency_of(code, 100.0, 25.0) / 32.0;
        true_below = fine_for(32.0 * reference, 25.0, code) - fine_for(32.0 * reference, 25.0, code - 1);
        true_above = fine_for(32.0 * reference, 25.0, code + 1) - fine_for(32.0 * reference, 25.0, code);
        nominal = $rtoi((true_above > true_below ? true_above : true_below) + 0.5) + 5;
        power_up(reference, 25.0, 1'b0);
        spi_write(7'h07, 16'(nominal));
        wait_outcome(ColdLimit, outcome, spent);
        if (outcome != 1) begin
            case_end("learned_step", 0, $sformatf("no lock at %.3f MHz: %s, state %s", reference / 1e6,
                                                  outcome_name(outcome), state_name(state)));
            return;
        end
        spi_read(7'h02, reply);
        learned = reply[7:0];
        pass = (learned - true_above) ** 2 <= 4.0 || (learned - true_below) ** 2 <= 4.0;

        // Warm until the fine code saturates and the coarse code steps towards the top of the band
        searched = search_cycles;
        first_code = model.coarse_code();
        warmed = 25.0 + 170.0 * model.lsb_at(code) / -model.drift_hz_per_c;
        ramp_temperature(warmed, 60);
        expected_code = first_code;
        while (expected_code > 0 && fine_for(32.0 * reference, $rtoi(warmed), expected_code, tail) > 255.0)
            expected_code--;
        wait_outcome(RelockLimit, outcome, spent);
        if (outcome == 1) judge_lock(held, detail);
        else detail = $sformatf("%s, state %s", outcome_name(outcome), state_name(state));
        pass = pass && outcome == 1 && held && model.coarse_code() == expected_code && search_cycles == searched
               && error_rises == mark_error_rises;
        case_end("learned_step", pass,
                 $sformatf("register=%0d learned=%0.0f true=%.1f/%.1f coarse %0d to %0d (expected %0d)%s %s", nominal,
                           learned, true_below, true_above, first_code, model.coarse_code(), expected_code,
                           pick(search_cycles == searched, "", " searched again"), detail));
    endtask

    // COARSE STEPS IN LOCK
    // The reference is raised until the fine code tops out and the coarse code steps down, eight times, which
    // serves every kind of transition twice, and then lowered for eight steps back up. Each approach runs in
    // middle-gear steps to fine 252 (or 3) and the rest at 0.0005 LSB a cycle in low gear. The excursion is the
    // largest phase error within StepWatch cycles of the step. The first step of a kind is served by the step
    // learned after the search, every later one by a step refreshed in lock.
    localparam int  StepWatch = 1500;
    localparam real StepLimitPs = 20.0;
    localparam real CreepLsb = 0.0005;
    real step_excursion_worst_ps = 0.0;

    function automatic int kind_of(input int lower);
        case (lower % 4)
            1:       return 1;
            3:       return 2;
            default: return 0;
        endcase
    endfunction

    function automatic string kind_name(input int kind);
        case (kind)
            1:       return "b1";
            2:       return "cell";
            default: return "b0";
        endcase
    endfunction

    task automatic coarse_steps();
        int    code;
        int    kind;
        int    spent;
        int    served [0:2];
        int    direction;          // coarse code change, -1 while the reference rises
        int    ramp_steps;
        real   start_hz;
        real   end_hz;
        real   creep_hz;
        real   error_ps;
        real   excursion;
        real   first_worst = 0.0;
        real   later_worst = 0.0;
        bit    moved;
        bit    ok = 1;
        string first_detail = "";
        string later_detail = "";
        string failure = "";
        case_begin();
        foreach (served[k]) served[k] = 0;
        for (int step = 0; step < 16 && ok; step++) begin
            direction = step < 8 ? -1 : 1;
            code = model.coarse_code();
            start_hz = ref_hz;
            end_hz = model.frequency_of(code, direction < 0 ? 252.0 : 3.0, model.temperature) / 32.0;
            // about one LSB every 40 cycles, well inside what the raised step follows
            ramp_steps = 1 + $rtoi((end_hz > start_hz ? end_hz - start_hz : start_hz - end_hz) * 32.0
                                   / model.lsb_at(code));
            spi_write(7'h06, 16'd32);
            for (int k = 1; k <= ramp_steps; k++) begin
                ref_hz = start_hz + (end_hz - start_hz) * k / ramp_steps;
                cycles(40);
            end
            spi_write(7'h06, 16'd1);
            cycles(600);
            if (lock !== 1'b1 || model.coarse_code() != code) begin
                ok = 0;
                failure = $sformatf(" lock lost approaching the step from coarse %0d: coarse %0d fine %0d, state %s",
                                    code, model.coarse_code(), fine, state_name(state));
                break;
            end
            creep_hz = -direction * CreepLsb * model.lsb_at(code) / 32.0;
            moved = 0;
            for (spent = 0; spent < 20000 && !moved; spent++) begin
                ref_hz += creep_hz;
                @(posedge ref_clk);
                moved = model.coarse_code() != code;
            end
            if (!moved || model.coarse_code() != code + direction) begin
                ok = 0;
                failure = $sformatf(" no single step from coarse %0d, now %0d", code, model.coarse_code());
                break;
            end
            excursion = 0.0;
            repeat (StepWatch) begin
                ref_hz += creep_hz;
                @(posedge ref_clk);
                error_ps = model.phase_error() * 32.0 / model.frequency * 1e12;
                if (error_ps < 0) error_ps = -error_ps;
                if (error_ps > excursion) excursion = error_ps;
            end
            kind = kind_of(direction < 0 ? code - 1 : code);
            if (served[kind] == 0) begin
                first_detail = {first_detail, $sformatf(" %0d>%0d:%s:%.1f", code, code + direction, kind_name(kind),
                                                        excursion)};
                if (excursion > first_worst) first_worst = excursion;
            end else begin
                later_detail = {later_detail, $sformatf(" %0d>%0d:%s:%.1f", code, code + direction, kind_name(kind),
                                                        excursion)};
                if (excursion > later_worst) later_worst = excursion;
            end
            served[kind]++;
            cycles(1500);
            if (lock !== 1'b1) begin
                ok = 0;
                failure = $sformatf(" no lock after the step to coarse %0d, state %s", code + direction,
                                    state_name(state));
            end
        end
        if (later_worst > step_excursion_worst_ps) step_excursion_worst_ps = later_worst;
        if (first_worst > step_excursion_worst_ps) step_excursion_worst_ps = first_worst;
        case_end("coarse_step_first_of_kind", ok && first_worst <= StepLimitPs && search_cycles == mark_search
                 && error_rises == mark_error_rises,
                 $sformatf("worst_ps=%.1f steps%s%s", first_worst, first_detail, failure));
        case_end("coarse_step_refreshed", ok && later_worst <= StepLimitPs && served[1] > 1 && served[2] > 1
                 && search_cycles == mark_search && error_rises == mark_error_rises,
                 $sformatf("worst_ps=%.1f learned b0/b1/cell=%0d/%0d/%0d steps%s%s", later_worst, dut.step_b0,
                           dut.step_b1, dut.step_cell, later_detail, failure));
    endtask

    // WAKES AT THE ENDS OF THE TEMPERATURE RANGE
    // 40 C of warming from -40 C and of cooling from 125 C at 147, 150 and 153 MHz, the first wake at a new
    // temperature on the trims' straight line. At 150 MHz the loop then returns and goes again, so the table has
    // learned both temperatures.
    string wake_names_150 [0:5] = '{"wake_no_drift", "wake_restart_sweep", "wake_near_fine_top", "wake_fine_mid",
                                    "wake_stby_in_carry", "wake_stby_in_shift"};

    task automatic end_wakes(input real reference, input real from, input real to, input string name,
                             input bit learn);
        bit locked;
        cold_lock(reference, from, locked);
        if (!locked) begin
            case_end({name, suffix}, 0, "no lock to start from");
            if (learn) begin
                case_end({name, "_return", suffix}, 0, "no lock to start from");
                case_end({name, "_learned", suffix}, 0, "no lock to start from");
            end
            return;
        end
        wake({name, suffix}, to);
        if (learn) begin
            wake({name, "_return", suffix}, from);
            wake({name, "_learned", suffix}, to);
        end
    endtask

    task automatic ends_of_range();
        end_wakes(147e6, -40.0, 0.0, "wake_warmed_40_147", 1'b0);
        end_wakes(150e6, -40.0, 0.0, "wake_warmed_40", 1'b1);
        end_wakes(153e6, -40.0, 0.0, "wake_warmed_40_153", 1'b0);
        end_wakes(147e6, 125.0, 85.0, "wake_cooled_40_147", 1'b0);
        end_wakes(150e6, 125.0, 85.0, "wake_cooled_40", 1'b1);
        end_wakes(153e6, 125.0, 85.0, "wake_cooled_40_153", 1'b0);

        // Dividers released 0.1 of a divided cycle (about 0.65 ns, three oscillator cycles) early and late
        wake({"wake_release_early", suffix}, 85.0, 0.1, 1'b0);
        wake({"wake_release_late", suffix}, 85.0, -0.1, 1'b0);
    endtask

    // SEQUENCE
    real top_reach_hz;
    real bottom_reach_hz;

    string curve_path;

    initial begin
        bit locked;
        int outcome;
        int spent;
        enable = 1'b0;
        void'($value$plusargs("only=%s", only));
        #1;

        if (selected("stby")) stby_every_state();

        if (selected("cold")) begin
            cold_lock(147e6, 25.0, locked);
            if (locked) step_in_lock(153e6);
            else case_end("ref_step_in_lock", 0, "no lock to start from");
            cold_lock(150e6, 25.0, locked);
            if (locked) begin
                wake("wake_no_drift", 25.0);
                restart_sweep("wake_restart_sweep");
                wake_near_end("wake_near_fine_top", 215.0, 30.0);
                wake_near_end("wake_fine_mid", 128.0, -40.0);
                wake_near_end("wake_stby_in_carry", 20.0, -30.0, 1'b1);
                wake_interrupted("wake_stby_in_shift", model.temperature + 20.0, model.temperature + 25.0, 0);
            end else begin
                foreach (wake_names_150[k]) case_end(wake_names_150[k], 0, "no lock to start from");
            end
            cold_lock(153e6, 25.0, locked);
            if (locked) begin
                wake_near_end("wake_near_fine_bottom", 40.0, -30.0);
                register_write_in_standby();
            end else begin
                case_end("wake_near_fine_bottom", 0, "no lock to start from");
                case_end("register_write_in_standby", 0, "no lock to start from");
            end
            ends_of_range();
            tail_moves("wake_tail_warmed", 4, -40.0, -32.0, 0.0);
            tail_moves("wake_tail_cooled", 12, 90.0, 78.0, 45.0);
            // MIDDLE holds its integral while it pulls in the phase it inherits, so it leaves within three of
            // its windows
            case_end("middle_gear_span", middle_worst > 0 && middle_worst <= 96,
                     $sformatf("worst %0d decisions from ACQUIRE to LOCKED", middle_worst));
            suffix = "_before_ref_step";
            cold_lock(147e6, -40.0, locked);
            suffix = "";
            if (locked) step_in_standby(153e6);
            else case_end("ref_step_in_standby", 0, "no lock to start from");

            // A temperature register never written leaves the codes where they slept
            case_begin();
            power_up(150e6, 25.0, 1'b0, 1'b0);
            wait_outcome(ColdLimit, outcome, spent);
            if (outcome == 1) begin
                expect_no_shift = 1;
                wake("wake_temperature_unwritten", 35.0, 0.0, 1'b0, 1'b0);
                expect_no_shift = 0;
            end else begin
                case_end("wake_temperature_unwritten", 0, "no lock to start from");
            end
        end

        if (selected("steps")) begin
            power_up(147.5e6, 25.0, 1'b0);
            wait_outcome(ColdLimit, outcome, spent);
            if (outcome == 1) begin
                cycles(1000);
                coarse_steps();
            end else begin
                case_end("coarse_step_first_of_kind", 0, "no lock to start from");
                case_end("coarse_step_refreshed", 0, "no lock to start from");
            end
        end

        // The same wakes on the drift curve measured on the schematic, with the code window, and on an assumed
        // curve of the first schematic's shape without it, since its straight interpolation that curve would leave
        if (selected("curve")) begin
            if (!$value$plusargs("curve=%s", curve_path)) curve_path = "drift_curve_code2_tt.txt";
            model.read_drift_curve(curve_path);
            suffix = "_measured";
            ends_of_range();
            if (!$value$plusargs("assumed_curve=%s", curve_path)) curve_path = "drift_curve_assumed_tt.txt";
            model.read_drift_curve(curve_path);
            suffix = "_curve";
            assumed_curve = 1'b1;
            window_on = 1'b0;
            ends_of_range();
            model.drift_points = 0;
            suffix = "";
            assumed_curve = 1'b0;
            window_on = 1'b1;
        end

        if (selected("range")) begin
            top_reach_hz = model.frequency_of(0, 255.0, 25.0) + 0.5 * model.prop_acq_hz * model.fine_scale[0];
            bottom_reach_hz = model.frequency_of(63, 0.0, 25.0) - 0.5 * model.prop_acq_hz * model.fine_scale[63];
            out_of_range("below_reach", 0.97 * bottom_reach_hz / 32.0, 1'b0);
            stby_in_error();
            out_of_range("above_reach", 1.03 * top_reach_hz / 32.0, 1'b0);
            out_of_range("window_140", 140e6, 1'b1, 25.0, CauseWindow, CauseSearch);
            out_of_range("window_160", 160e6, 1'b1, 25.0, CauseWindow, CauseSearch);
            out_of_range("window_146_m40", 146e6, 1'b1, -40.0, CauseWindow);
            out_of_range("window_154_125", 154e6, 1'b1, 125.0, CauseWindow);
            start_no_tail_code();
        end

        if (selected("reference")) stopped_reference();

        if (selected("ends")) begin
            saturation("saturation_coarse_0", 0, 220.0);
            saturation("saturation_coarse_63", 63, 35.0);
        end

        if (selected("learn")) learned_step();

        $display("failures = %0d", failures);
        $display("out_of_range_misses = %0d", out_of_range_misses);
        $display("out_of_range_cases = %0d", out_of_range_cases);
        $display("cold_lock_worst_us = %.2f", cold_lock_worst_us);
        $display("relock_decisions_worst = %0d", relock_decisions_worst);
        $display("relock_worst_us = %.2f", relock_worst_us);
        $display("relock_measured_worst_us = %.2f", relock_measured_worst_us);
        $display("relock_curve_worst_us = %.2f", relock_curve_worst_us);
        $display("relock_any_worst_us = %.2f", relock_any_worst_us);
        $display("coarse_step_excursion_worst_ps = %.1f", step_excursion_worst_ps);
        $finish;
    end

endmodule
