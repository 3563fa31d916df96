// Standby and wake of pll_control around the phase-domain model.
`timescale 1ps / 1fs

module tb_standby;

    // PINS
    logic        ref_clk = 1'b0;
    logic        enable;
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

    // RUN LENGTHS
    localparam int  RefHalf = 3333;          // ps, 150 MHz
    localparam real SpiHalf = 80e3;          // ps
    localparam int  ColdLimit = 12500;       // reference cycles
    localparam int  RelockLimit = 15000;
    localparam int  SettleCycles = 60;       // reference cycles from the end of a pulse to the verdict
    localparam int  HangCycles = 8;          // stby low this long with no logic clock edge is a hang

    int unsigned seed = 32'd20261223;

    always #(RefHalf) ref_clk = ~ref_clk;

    // WATCHDOG
    int reference_cycles = 0;

    always @(posedge ref_clk) begin
        reference_cycles++;
        if (reference_cycles > 400000) $fatal(1, "watchdog: 400000 reference cycles");
    end

    // CLOCK EDGES
    // Every clock net of the core, counted on both edges
    int ref_core_edges = 0;
    int clk_logic_edges = 0;
    int clk_core_edges = 0;
    int copy_clk_edges = 0;
    int div64_edges = 0;

    always @(dut.ref_core) ref_core_edges++;
    always @(dut.clk_logic) clk_logic_edges++;
    always @(dut.clk_core) clk_core_edges++;
    always @(dut.registers.copy_clk) copy_clk_edges++;
    always @(div64) div64_edges++;

    function automatic int core_edges();
        return ref_core_edges + clk_logic_edges + clk_core_edges + copy_clk_edges + div64_edges;
    endfunction

    // HANG AND OUTPUT MONITORS
    // A hang is stby low with enable high while no logic clock edge comes for HangCycles
    int hangs = 0;
    int unknown_outputs = 0;
    int stby_low_cycles = 0;
    int enable_cycles = 0;
    int quiet_cycles = 0;
    int last_logic_edges = 0;
    bit hanging = 0;

    always @(posedge ref_clk) begin
        stby_low_cycles = (stby === 1'b0) ? stby_low_cycles + 1 : 0;
        enable_cycles = (enable === 1'b1) ? enable_cycles + 1 : 0;
        quiet_cycles = (clk_logic_edges == last_logic_edges) ? quiet_cycles + 1 : 0;
        last_logic_edges = clk_logic_edges;
        if (stby_low_cycles > HangCycles && enable_cycles > HangCycles && quiet_cycles > HangCycles) begin
            if (!hanging) hangs++;
            hanging = 1;
        end else begin
            hanging = 0;
        end
        if ($realtime > 1e3 && (^{clk_logic, fine, therm, bin, tail, sel_low, sel_acq, div_preset, bias_en, tail_en,
                                  bank_en, amp_en, lock, error, spi_miso}) === 1'bx)
            unknown_outputs++;
    end

    // CASE RECORDS
    int failures = 0;
    int stby_pulses = 0;
    int standby_clock_edges = 0;
    real standby_entry_ns = 0.0;
    int mark_hangs;
    int mark_unknown;

    task automatic case_begin();
        mark_hangs = hangs;
        mark_unknown = unknown_outputs;
    endtask

    task automatic case_end(input string name, input bit pass, input string detail);
        string extra = "";
        if (hangs != mark_hangs) extra = {extra, $sformatf(" hangs=%0d", hangs - mark_hangs)};
        if (unknown_outputs != mark_unknown)
            extra = {extra, $sformatf(" unknown_outputs=%0d", unknown_outputs - mark_unknown)};
        if (extra != "") pass = 0;
        if (!pass) failures++;
        $display("case %s %s %s%s", name, pick(pass, "pass", "fail"), detail, extra);
    endtask

    // Icarus pads string literals chosen by a conditional operator to one width
    function automatic string pick(input bit condition, input string chosen, input string other);
        if (condition) return chosen;
        return other;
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

    // STEPS
    task automatic cycles(input int count);
        repeat (count) @(posedge ref_clk);
    endtask

    task automatic wait_state(input logic [3:0] wanted, input int limit, output bit reached);
        reached = (state == wanted);
        for (int k = 0; k < limit && !reached; k++) begin
            @(posedge ref_clk);
            reached = (state == wanted);
        end
    endtask

    task automatic wait_lock(input int limit, output bit locked);
        locked = (lock === 1'b1);
        for (int k = 0; k < limit && !locked && error !== 1'b1; k++) begin
            @(posedge ref_clk);
            locked = (lock === 1'b1);
        end
    endtask

    // Asleep: in STANDBY with no edge on any core clock over the last 20 reference cycles
    task automatic check_asleep(output bit asleep);
        int edges;
        edges = core_edges();
        cycles(20);
        asleep = (state == Standby) && (core_edges() == edges);
    endtask

    // Awake: out of STANDBY with the logic clock running
    task automatic check_awake(output bit awake);
        int edges;
        edges = clk_logic_edges;
        cycles(20);
        awake = (state != Standby) && (clk_logic_edges > edges);
    endtask

    task automatic power_up();
        enable = 1'b0;
        stby = 1'b0;
        cycles(16);
        #1234.5 enable = 1'b1;
        cycles(8);
    endtask

    task automatic sleep(output bit asleep);
        stby = 1'b1;
        for (int k = 0; k < 2000 && dut.reference_gate.run_low !== 1'b0; k++) @(posedge ref_clk);
        check_asleep(asleep);
    endtask

    // Entry into STANDBY, from stby rising to the reference gate closing
    real gate_closed_at = 0.0;

    int  gate_closes = 0;

    always @(negedge dut.reference_gate.run_low) begin
        gate_closed_at = $realtime;
        gate_closes++;
    end

    task automatic measure_entry(output bit asleep);
        real risen;
        risen = $realtime;
        sleep(asleep);
        if (asleep && (gate_closed_at - risen) * 1e-3 > standby_entry_ns)
            standby_entry_ns = (gate_closed_at - risen) * 1e-3;
    endtask

    task automatic wake_up(output bit awake);
        stby = 1'b0;
        check_awake(awake);
    endtask

    // WRITE COPIES AND THE STATE AT WAKE
    // The copy in the logic must hold the old value or the new one on every logic edge, and the first WAKE cycle
    // must see the temperature written while asleep.
    logic [9:0]        step_middle_old = 10'd32;
    logic [9:0]        step_middle_new = 10'd32;
    int                copy_mixed = 0;
    logic signed [7:0] wake_temperature;
    logic [3:0]        state_before = Reset;

    real middle_copied_at = 0.0;

    always @(dut.step_middle) middle_copied_at = $realtime;

    always @(posedge dut.clk_core) begin
        if (dut.step_middle !== step_middle_old && dut.step_middle !== step_middle_new) copy_mixed++;
        if (state == Wake && state_before != Wake) wake_temperature = dut.temperature;
        state_before = state;
    end

    // SPI WHILE THE LOOP RUNS
    task automatic spi_while_running();
        logic [15:0] status;
        logic [15:0] codes;
        logic [15:0] learned;
        logic [15:0] reply;
        int          live_fine;
        int          lock_drops = 0;
        int          latency;
        real         written_at;
        bit          pass;
        case_begin();
        fork
            begin
                spi_read(7'h00, status);
                live_fine = fine;
                spi_read(7'h01, codes);
                spi_read(7'h02, learned);

                // every bit of the middle step flips, and the write comes back
                step_middle_new = 10'd991;
                spi_write(7'h05, 16'd991);
                written_at = $realtime - 3 * SpiHalf;
                latency = $rtoi((middle_copied_at - written_at) / (4.0 * RefHalf));
                spi_read(7'h05, reply);
                step_middle_old = 10'd991;
                step_middle_new = 10'd32;
                spi_write(7'h05, 16'd32);
                cycles(20);
                step_middle_old = 10'd32;
            end
            repeat (1600) begin
                @(posedge ref_clk);
                if (lock !== 1'b1) lock_drops++;
            end
        join
        pass = status == {2'd0, tail, 3'd0, 1'b1, 1'b0, 1'b1, Locked}
               && codes[13:8] == 6'(model.coarse_code())
               && (int'(codes[7:0]) - live_fine) ** 2 <= 9
               && learned == {8'd0, dut.step_b0}
               && reply == 16'd991 && dut.step_middle == 10'd32
               && latency >= 2 && latency <= 4 && copy_mixed == 0 && lock_drops == 0;
        case_end("spi_while_running", pass,
                 $sformatf({"status=0x%04h codes=0x%04h (fine %0d live) learned=%0d middle step read %0d, ",
                            "copied after %0d logic cycles, mixed=%0d lock_drops=%0d"},
                           status, codes, live_fine, learned, reply, latency, copy_mixed, lock_drops));
    endtask

    // SPI IN STANDBY
    task automatic spi_in_standby();
        logic [15:0] status;
        logic [15:0] codes;
        logic [15:0] temperature_read;
        logic [15:0] margin_read;
        logic [15:0] held_codes;
        logic [3:0]  held_tail;
        int          edges;
        bit          asleep;
        bit          awake;
        bit          locked;
        case_begin();
        sleep(asleep);
        held_codes = {2'd0, dut.coarse, dut.accumulator[15:8]};
        held_tail = tail;
        edges = core_edges();
        spi_read(7'h00, status);
        spi_read(7'h01, codes);
        spi_write(7'h09, 16'd33);
        spi_write(7'h10, 16'd20);
        spi_read(7'h09, temperature_read);
        spi_read(7'h10, margin_read);
        cycles(100);
        edges = core_edges() - edges;
        standby_clock_edges += edges;
        wake_temperature = 8'sd0;
        wake_up(awake);
        wait_lock(RelockLimit, locked);
        case_end("spi_in_standby",
                 asleep && edges == 0 && status == {2'd0, held_tail, 3'd0, 1'b1, 1'b0, 1'b0, Standby} && codes == held_codes
                 && temperature_read == 16'd33 && margin_read == 16'd20 && wake_temperature == 8'sd33
                 && dut.margin == 8'd20 && awake && locked,
                 $sformatf({"asleep=%0d edges=%0d status=0x%04h codes=0x%04h held 0x%04h temperature read %0d, ",
                            "margin read %0d, temperature at WAKE %0d, then %s"},
                           asleep, edges, status, codes, held_codes, temperature_read, margin_read, wake_temperature,
                           pick(locked, "lock", "no lock")));
        spi_write(7'h09, 16'd25);
        spi_write(7'h10, 16'd16);
    endtask

    // A read that starts asleep and ends awake returns the state at sleep in one piece
    task automatic frame_across_wake();
        logic [15:0] status;
        logic [3:0]  held_tail;
        bit          asleep;
        bit          locked;
        case_begin();
        sleep(asleep);
        held_tail = tail;
        fork
            spi_read(7'h00, status);
            begin
                #(5 * SpiHalf);
                stby = 1'b0;
            end
        join
        wait_lock(RelockLimit, locked);
        case_end("read_across_wake", asleep && status == {2'd0, held_tail, 3'd0, 1'b1, 1'b0, 1'b0, Standby} && locked,
                 $sformatf("asleep=%0d status=0x%04h, then %s", asleep, status, pick(locked, "lock", "no lock")));
    endtask

    // STBY FALLING AS THE GATE CLOSES
    // sleeping rises on a falling reference edge, and the gate samples stby on the next one. stby falls from 4 ns
    // before that edge to 4 ns after it, and every case must wake.
    task automatic fall_at_gate_close();
        bit    awake;
        bit    locked;
        int    good = 0;
        int    count = 0;
        int    closed = 0;
        int    closes;
        string first_bad = "";
        case_begin();
        for (int offset = -4000; offset <= 4000; offset += 500) begin
            wait_lock(RelockLimit, locked);
            closes = gate_closes;
            stby = 1'b1;
            @(posedge dut.sleeping);
            #(2 * RefHalf + offset) stby = 1'b0;
            stby_pulses++;
            count++;
            check_awake(awake);
            if (gate_closes != closes) closed++;
            if (awake) good++;
            else if (first_bad == "")
                first_bad = $sformatf(", %0d ps from the edge ended in %s", offset, state_name(state));
        end
        wait_lock(RelockLimit, locked);
        case_end("stby_fall_at_gate_close", good == count && closed > 0 && closed < count && locked,
                 $sformatf("%0d falls from -4 to 4 ns about the gate's edge, %0d closed it first, %0d woke, then %s%s",
                           count, closed, good, pick(locked, "lock", "no lock"), first_bad));
    endtask

    // SHORT PULSES
    // Widths from 1 ns up to the longest entry seen, each at a random offset into the state and a random phase
    // of the reference. A pulse must end awake, and a low dip in STANDBY asleep.
    int pulse_index = 0;

    function automatic real pulse_width(input int index, input int count);
        return 1e3 + (standby_entry_ns * 1e3 - 1.1e3) * index / (count - 1);
    endfunction

    task automatic pulse(input real width, input int offset_cycles, output logic [3:0] seen);
        cycles(offset_cycles);
        #($urandom(seed) % (4 * RefHalf));
        seen = state;
        stby = 1'b1;
        #(width) stby = 1'b0;
        stby_pulses++;
    endtask

    task automatic report_pulses(input string name, input int count, input int good, input int missed,
                                 input int caught, input string caught_as, input bit settled, input string first_bad);
        case_end(name, good == count && missed == 0 && settled,
                 $sformatf("%0d pulses of 1 to %.1f ns, %0d ended right, %0d %s, %0d missed the state%s",
                           count, standby_entry_ns - 0.1, good, caught, caught_as, missed, first_bad));
    endtask

    // States that are left only on their own: the pulse lands while the state lasts
    task automatic pulses_in_passing(input logic [3:0] wanted, input int count, input int offset_bound);
        logic [3:0] seen;
        bit         reached;
        bit         awake;
        int         good = 0;
        int         missed = 0;
        int         caught = 0;
        int         standby_visits;
        string      first_bad = "";
        case_begin();
        for (int k = 0; k < count; k++) begin
            if (wanted == Error) model.set_swing_scale(0.5);
            power_up();
            wait_state(wanted, 20000, reached);
            pulse(pulse_width(k, count), $urandom(seed) % offset_bound, seen);
            standby_visits = 0;
            repeat (SettleCycles) begin
                @(posedge ref_clk);
                if (state == Standby) standby_visits++;
            end
            check_awake(awake);
            if (standby_visits > 0) caught++;
            if (!reached || seen != wanted) missed++;
            else if (awake) good++;
            else if (first_bad == "")
                first_bad = $sformatf(", pulse %0d ended in %s", k, state_name(state));
        end
        model.set_swing_scale(1.0);
        report_pulses({"stby_pulse_in_", state_name(wanted)}, count, good, missed, caught, "entered STANDBY", 1'b1,
                      first_bad);
    endtask

    // States of a running loop: the chain is reached again through a sleep and a wake
    task automatic pulses_in_loop(input logic [3:0] wanted, input int count, input int offset_bound);
        logic [3:0] seen;
        bit         reached;
        bit         asleep;
        bit         awake;
        bit         locked;
        int         good = 0;
        int         missed = 0;
        int         caught = 0;
        int         standby_visits;
        string      first_bad = "";
        case_begin();
        for (int k = 0; k < count; k++) begin
            wait_lock(RelockLimit, locked);
            if (wanted != Locked) begin
                sleep(asleep);
                cycles(20);
                stby = 1'b0;
            end
            wait_state(wanted, RelockLimit, reached);
            pulse(pulse_width(k, count), $urandom(seed) % offset_bound, seen);
            standby_visits = 0;
            repeat (SettleCycles) begin
                @(posedge ref_clk);
                if (state == Standby) standby_visits++;
            end
            check_awake(awake);
            if (standby_visits > 0) caught++;
            if (!reached || seen != wanted) missed++;
            else if (awake) good++;
            else if (first_bad == "")
                first_bad = $sformatf(", pulse %0d ended in %s", k, state_name(state));
        end
        wait_lock(RelockLimit, locked);
        if (!locked) first_bad = {first_bad, ", no lock after the pulses"};
        report_pulses({"stby_pulse_in_", state_name(wanted)}, count, good, missed, caught, "entered STANDBY", locked,
                      first_bad);
    endtask

    // SEARCH restarts after a pulse that it takes, so every pulse lands near its start
    task automatic pulses_in_search(input int count);
        logic [3:0] seen;
        bit         reached;
        bit         awake;
        bit         locked;
        int         good = 0;
        int         missed = 0;
        int         caught = 0;
        int         standby_visits;
        string      first_bad = "";
        case_begin();
        power_up();
        for (int k = 0; k < count; k++) begin
            wait_state(Search, 20000, reached);
            pulse(pulse_width(k, count), $urandom(seed) % 400, seen);
            standby_visits = 0;
            repeat (SettleCycles) begin
                @(posedge ref_clk);
                if (state == Standby) standby_visits++;
            end
            check_awake(awake);
            if (standby_visits > 0) caught++;
            if (!reached || seen != Search) missed++;
            else if (awake) good++;
            else if (first_bad == "")
                first_bad = $sformatf(", pulse %0d ended in %s", k, state_name(state));
        end
        wait_lock(ColdLimit, locked);
        if (!locked) first_bad = {first_bad, ", no lock after the pulses"};
        report_pulses("stby_pulse_in_SEARCH", count, good, missed, caught, "entered STANDBY", locked, first_bad);
    endtask

    // Low dips while asleep: stby is high at the end, so the IP must end asleep
    task automatic dips_in_standby(input int count);
        bit    asleep;
        bit    asleep_after;
        bit    awake;
        int    good = 0;
        int    missed = 0;
        int    woken = 0;
        int    edges;
        string first_bad = "";
        case_begin();
        for (int k = 0; k < count; k++) begin
            sleep(asleep);
            edges = clk_logic_edges;
            cycles($urandom(seed) % 40);
            #($urandom(seed) % (4 * RefHalf));
            stby = 1'b0;
            #(pulse_width(k, count)) stby = 1'b1;
            stby_pulses++;
            cycles(400);
            if (clk_logic_edges - edges > 20) woken++;
            check_asleep(asleep_after);
            if (!asleep) missed++;
            else if (asleep_after) good++;
            else if (first_bad == "")
                first_bad = $sformatf(", dip %0d ended in %s with the clock running", k, state_name(state));
            wake_up(awake);
            if (!awake && first_bad == "") first_bad = $sformatf(", no wake after dip %0d", k);
            if (!awake) good--;
        end
        report_pulses("stby_dip_in_STANDBY", count, good, missed, woken, "woke", 1'b1, first_bad);
    endtask

    // RESET lasts a cycle after the logic's reset is released, so the pulses start from 20 ns before that release
    // to 10 ns after it
    task automatic pulses_at_reset(input int count);
        bit    awake;
        bit    reached;
        int    good = 0;
        int    in_reset = 0;
        int    in_state = 0;
        real   risen;
        real   release_ps;
        string first_bad = "";
        case_begin();
        enable = 1'b0;
        cycles(16);
        #1234.5 enable = 1'b1;
        risen = $realtime;
        @(posedge dut.logic_rst_n);
        release_ps = $realtime - risen;
        for (int k = 0; k < count; k++) begin
            enable = 1'b0;
            cycles(16);
            fork
                #1234.5 enable = 1'b1;
                begin
                    #(1234.5 + release_ps - 20e3 + $urandom(seed) % 30000);
                    if (dut.logic_rst_n !== 1'b1) in_reset++;
                    else if (state == Reset) in_state++;
                    stby = 1'b1;
                    #(pulse_width(k, count)) stby = 1'b0;
                    stby_pulses++;
                end
            join
            wait_state(Bias, SettleCycles, reached);
            check_awake(awake);
            if (reached && awake && state == Bias) good++;
            else if (first_bad == "")
                first_bad = $sformatf(", pulse %0d ended in %s", k, state_name(state));
        end
        report_pulses("stby_pulse_at_RESET", count, good, 0, 0, "entered STANDBY", 1'b1,
                      $sformatf(", %0d began in reset and %0d in RESET%s", in_reset, in_state, first_bad));
    endtask

    // SEQUENCE
    initial begin
        bit asleep;
        bit awake;
        bit locked;
        int edges;
        int sleeps;
        int wakes;
        enable = 1'b0;
        sleeps = 0;
        wakes = 0;
        #1;

        // entry into STANDBY from lock, measured before the pulses are sized
        case_begin();
        power_up();
        wait_lock(ColdLimit, locked);
        case_end("cold_lock", locked, $sformatf("%s, state %s", pick(locked, "lock", "no lock"), state_name(state)));
        for (int k = 0; k < 8; k++) begin
            cycles($urandom(seed) % 50);
            #($urandom(seed) % (4 * RefHalf));
            stby = 1'b1;
            measure_entry(asleep);
            edges = core_edges();
            cycles(200);
            edges = core_edges() - edges;
            standby_clock_edges += edges;
            if (asleep && edges == 0) sleeps++;
            wake_up(awake);
            wait_lock(RelockLimit, locked);
            if (awake && locked) wakes++;
        end
        case_end("sleep_and_wake", sleeps == 8 && wakes == 8,
                 $sformatf({"8 sleeps from lock, %0d with no core clock edge over 200 reference cycles, ",
                            "%0d woke and locked, entry up to %.1f ns"},
                           sleeps, wakes, standby_entry_ns));

        fall_at_gate_close();
        spi_while_running();
        spi_in_standby();
        frame_across_wake();

        pulses_at_reset(12);
        pulses_in_passing(Bias, 12, 300);
        pulses_in_passing(Start, 12, 100);
        pulses_in_search(16);
        pulses_in_loop(Acquire, 24, 60);
        pulses_in_loop(Middle, 24, 20);
        pulses_in_loop(Locked, 24, 200);
        dips_in_standby(24);
        pulses_in_loop(Wake, 24, 16);
        pulses_in_passing(Error, 8, 200);

        $display("stby_pulses = %0d", stby_pulses);
        $display("standby_entry_ns = %.1f", standby_entry_ns);
        $display("standby_clock_edges = %0d", standby_clock_edges);
        $display("hangs = %0d", hangs);
        $display("failures = %0d", failures);
        if (failures == 0 && hangs == 0) $display("PASS");
        $finish;
    end

endmodule
