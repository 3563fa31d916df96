// Start-up, search, gear and standby sequencer of the PLL logic.
module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        stby,              // synchronised
    input  logic        stop_seen,         // the watchdog saw the reference stop

    // TAIL TRIM
    output logic        tail_start,
    output logic        tail_nudge,
    output logic        tail_restore,      // the tail code of the drift table's entry, on entering WAKE
    input  logic        tail_step_up,      // with tail_nudge, the tail code moves on this edge
    input  logic        tail_step_down,
    input  logic        wake_tail_learned, // the restored tail code was learned at a lock
    input  logic        tail_trims_written,
    input  logic        tail_done,
    input  logic        tail_fail,

    // BAND SEARCH
    output logic        search_start,
    output logic        search_run,
    input  logic        search_done,
    input  logic        search_fail,
    input  logic [5:0]  search_coarse,
    input  logic [7:0]  search_fine,

    // COUNT IN LOCK
    output logic        monitor_start,
    output logic        count_short,       // the short window that confirms a return to ACQUIRE
    output logic        count_abort,       // the window under way spans a sleep or a divider preset
    input  logic        count_ready,
    input  logic        count_done,
    input  logic [11:0] count,
    input  logic [10:0] target,

    // INTEGRAL PATH
    input  logic [1:0]  pair,
    input  logic [15:0] accumulator,
    output logic [1:0]  gear,              // 0 acquisition, 1 middle, 2 low
    output logic        integral_hold,
    output logic        integral_load,
    output logic [15:0] integral_value,

    // DECISION WINDOWS
    output logic        windows_restart,
    input  logic        short_done,
    input  logic [5:0]  short_imbalance,
    input  logic [15:0] short_mean,
    input  logic        short_long_run,
    input  logic        long_done,
    input  logic [7:0]  long_imbalance,

    // REGISTERS
    input  logic [7:0]  nominal_step,
    input  logic [7:0]  tail_step,         // fine LSB a tail code, trimmed at test
    input  logic        window_enable,
    output logic        window_start,
    input  logic        window_checked,
    input  logic        in_window,

    // OUTPUTS
    output logic [3:0]  state_code,
    output logic [5:0]  coarse,
    output logic [5:0]  coarse_line,       // to the bank, on the edge that loads the integral
    output logic [7:0]  step_b0,           // learned steps, one for each kind of transition
    output logic [7:0]  step_b1,
    output logic [7:0]  step_cell,

    // DRIFT PREDICTION
    input  logic        shift_valid,
    input  logic signed [9:0] predicted_shift,   // fine LSB, within two fine ranges
    output logic        sleep_entered,
    output logic        lock_learn,
    output logic        codes_valid,
    output logic        lock,
    output logic        error,
    output logic [2:0]  error_cause,
    output logic        preset_request,
    output logic        sleeping,          // stops the clock while stby stays high
    output logic        bias_en,
    output logic        tail_en,
    output logic        amp_en,
    output logic        bank_en,
    output logic        sel_acq,
    output logic        sel_low
);

    localparam int unsigned BiasCycles    = 383;    // 5 us at 76.5 MHz
    localparam int unsigned PresetCycles  = 4;
    localparam int unsigned ReleaseCycles = 2;
    // The amplitude detector is read through its synchroniser 16 cycles after amp_en
    // (209 ns at 76.5 MHz), past its settling of 153 to 197 ns at slow and at the wcs
    // resistor corner.
    localparam int unsigned WakeCycles    = 17;
    localparam int unsigned AcquireLimit  = 2047;   // 4096 decisions
    localparam int unsigned StopLimit     = 4;      // stops without a judged window
    localparam logic [11:0] ConfirmTolerance = 12'd2;

    // ERROR CAUSES
    localparam logic [2:0] CauseSearch    = 3'd1;
    localparam logic [2:0] CauseEndCode   = 3'd2;
    localparam logic [2:0] CauseWindow    = 3'd3;
    localparam logic [2:0] CauseTail      = 3'd4;
    localparam logic [2:0] CauseReference = 3'd5;

    typedef enum logic [3:0] {
        RESET   = 4'd0,
        BIAS    = 4'd1,
        START   = 4'd2,
        SEARCH  = 4'd3,
        ACQUIRE = 4'd4,
        MIDDLE  = 4'd5,
        LOCKED  = 4'd6,
        STANDBY = 4'd7,
        WAKE    = 4'd8,
        ERROR   = 4'd9,
        RETURN  = 4'd10
    } state_t;

    state_t      state;
    state_t      state_previous;
    logic        entered;
    logic [1:0]  phase;
    logic [10:0] timer;
    logic        learned_valid;
    logic [1:0]  learn_phase;       // 0 learned, 1 first code, 2 second code
    logic [5:0]  learn_coarse;
    logic [15:0] learn_mean;
    logic        good_window;       // one window already met the criterion
    logic        shift_pending;
    logic        retried;
    logic        monitor_clean;
    logic        count_pending;     // settle after a search still to be confirmed by a count
    logic        last_decision;
    logic        refresh_pending;   // a step in lock waits for its settled window
    logic [1:0]  refresh_kind;
    logic        carrying;          // predicted shift still moving the coarse code
    logic        phase_hold;        // integral held while a phase step is pulled in
    logic        hold_end;
    logic signed [18:0] wake_integral;
    logic        tail_served;       // a move from the restored code is served by the tail step
    logic        stop_pending;      // a stop not yet acted on
    logic [2:0]  stops;             // stops since the last judged window
    logic        count_missed;      // one window off its length, so the next miss searches
    logic        count_confirmed;   // a count in range since entering ACQUIRE
    logic        confirm_pending;   // the short count since entering ACQUIRE is still to come
    logic        confirm_window;    // the window under way is a short one
    logic        confirm_clean;     // and it began after the loop last closed

    assign entered    = (state != state_previous);
    assign state_code = state;

    // DECISION AND CODE CONDITIONS
    logic        reversal;
    logic        at_top;
    logic        at_bottom;
    logic        closed;
    logic        count_off;
    logic        count_good;
    logic [11:0] count_error;
    logic [15:0] step_shift;
    logic [15:0] nominal_shift;

    assign reversal  = (pair[1] != pair[0]) || (pair[1] != last_decision);
    assign at_top    = (accumulator[15:8] == 8'hFF);
    assign at_bottom = (accumulator[15:8] == 8'h00);
    assign closed    = (state == ACQUIRE || state == MIDDLE || state == LOCKED);

    logic mean_top;
    logic mean_bottom;

    assign mean_top    = (short_mean[15:8] == 8'hFF);
    assign mean_bottom = (short_mean[15:8] == 8'h00);

    // WINDOW CRITERIA
    // A loop that slips cycles can give balanced windows, but in long runs of
    // equal decisions, so every gear also asks for no run above the bound.
    logic settle_window;
    logic lock_window;

    assign settle_window = (short_imbalance <= 6'd8) && !short_long_run;
    assign lock_window   = (short_imbalance <= 6'd12) && !short_long_run;

    logic confirm_off;
    logic confirm_good;
    logic stopped_out;

    assign count_error  = (count > {1'b0, target}) ? count - {1'b0, target} : {1'b0, target} - count;
    assign count_off    = count_done && monitor_clean && !confirm_window && (count_error >= 12'd2);
    assign count_good   = count_done && monitor_clean && !confirm_window && (count_error <= 12'd1);
    assign confirm_off  = count_done && confirm_clean && confirm_window && (count_error > ConfirmTolerance);
    assign confirm_good = count_done && confirm_clean && confirm_window && (count_error <= ConfirmTolerance);
    assign stopped_out  = (stops >= 3'(StopLimit));

    // STEP FOR EACH KIND OF TRANSITION
    // The lower code of a pair names its kind: b0 turning on (4n and 4n+2),
    // b1 replacing b0 (4n+1), a thermometer cell replacing both (4n+3).
    function automatic logic [1:0] kind_of(input logic [1:0] lower);
        case (lower)
            2'b01:   return 2'd1;
            2'b11:   return 2'd2;
            default: return 2'd0;
        endcase
    endfunction

    function automatic logic [7:0] step_for(input logic [1:0] kind, input logic [7:0] b0,
                                            input logic [7:0] b1, input logic [7:0] thermometer);
        case (kind)
            2'd1:    return b1;
            2'd2:    return thermometer;
            default: return b0;
        endcase
    endfunction

    logic [1:0] top_kind;          // coarse - 1, taken when the fine code tops out
    logic [1:0] bottom_kind;       // coarse + 1
    logic [7:0] top_step;
    logic [7:0] bottom_step;

    logic [1:0] coarse_below;

    assign coarse_below = coarse[1:0] - 2'd1;
    assign top_kind     = kind_of(coarse_below);
    assign bottom_kind  = kind_of(coarse[1:0]);
    assign top_step    = step_for(top_kind, step_b0, step_b1, step_cell);
    assign bottom_step = step_for(bottom_kind, step_b0, step_b1, step_cell);

    // SATURATION STEP
    logic        saturated;
    logic        step_blocked;     // coarse code already at that end
    logic [5:0]  coarse_stepped;
    logic [15:0] fine_stepped;     // moved back by the learned step
    logic [1:0]  saturation_kind;

    assign saturated       = (at_top || at_bottom) && !integral_load;
    assign step_blocked    = (at_top && coarse == 6'd0) || (at_bottom && coarse == 6'd63);
    assign coarse_stepped  = at_top ? coarse - 6'd1 : coarse + 6'd1;
    assign fine_stepped    = at_top ? accumulator - step_shift : accumulator + step_shift;
    assign saturation_kind = at_top ? top_kind : bottom_kind;

    // PREDICTED SHIFT ON WAKE
    logic signed [18:0] carry_next;
    logic               carry_top;
    logic               carry_bottom;
    logic [15:0]        carry_clamped;

    assign carry_top    = (wake_integral > 19'sh0FFFF) && coarse != 6'd0;
    assign carry_bottom = (wake_integral < 19'sd0) && coarse != 6'd63;
    assign carry_next   = carry_top    ? wake_integral - $signed({3'b000, top_step, 8'd0})
                        : carry_bottom ? wake_integral + $signed({3'b000, bottom_step, 8'd0})
                        : wake_integral;
    assign carry_clamped = (carry_next < 19'sd0) ? 16'h0000
                         : (carry_next > 19'sh0FFFF) ? 16'hFFFF : carry_next[15:0];

    // TAIL MOVE ON WAKE
    // A higher tail code lowers the frequency, so the integral moves up with it. A move
    // from an entry learned at a lock, or filled as the staircase of the tail trims, is
    // served by the tail step. Without tail trims a filled entry holds the trims' line,
    // which stands for the code the search would choose there, so a move from its code
    // towards the window needs no integral move.
    logic signed [18:0] tail_moved;
    logic               tail_out;
    logic [15:0]        tail_clamped;

    assign tail_moved   = tail_step_up ? $signed({3'b000, accumulator}) + $signed({3'b000, tail_step, 8'd0})
                                       : $signed({3'b000, accumulator}) - $signed({3'b000, tail_step, 8'd0});
    assign tail_out     = (tail_moved > 19'sh0FFFF) || (tail_moved < 19'sd0);
    assign tail_clamped = (tail_moved < 19'sd0) ? 16'h0000
                        : (tail_moved > 19'sh0FFFF) ? 16'hFFFF : tail_moved[15:0];

    // A check started in this cycle still shows the previous answer.
    logic window_answer;

    assign window_answer = window_checked && !window_start;

    assign step_shift    = {at_top ? top_step : bottom_step, 8'd0};
    assign nominal_shift = {nominal_step, 8'd0};

    // LEARNED STEP
    // A step is taken from the settled means at two neighbouring codes and
    // kept within a factor of two of the nominal step, so one bad settle
    // cannot send the saturation steps astray. After a step in lock the
    // integral just before the step stands in for the first mean.
    logic [15:0] mean_difference;
    logic [8:0]  step_rounded;
    logic [8:0]  step_floor;
    logic [8:0]  step_ceiling;
    logic [7:0]  step_measured;

    assign mean_difference = (short_mean > learn_mean) ? short_mean - learn_mean : learn_mean - short_mean;
    assign step_rounded    = 9'((17'(mean_difference) + 17'd128) >> 8);
    assign step_floor      = {2'b00, nominal_step[7:1]};
    assign step_ceiling    = (nominal_step[7] ? 9'd255 : {nominal_step, 1'b0});

    assign step_measured = 8'((step_rounded < step_floor) ? step_floor
                             : (step_rounded > step_ceiling) ? step_ceiling : step_rounded);

    // Kinds not yet served start from the one learned, scaled by the ratios
    // of the bank's steps (b1 1.070 and a cell 1.258 times b0, the same at
    // tt, slow and fast within 0.5%), in 1/256.
    localparam logic [8:0] B1OverB0   = 9'd274;
    localparam logic [8:0] CellOverB0 = 9'd322;
    localparam logic [8:0] B0OverB1   = 9'd239;
    localparam logic [8:0] CellOverB1 = 9'd301;
    localparam logic [8:0] B0OverCell = 9'd204;
    localparam logic [8:0] B1OverCell = 9'd218;

    function automatic logic [7:0] scaled(input logic [7:0] step, input logic [8:0] ratio);
        logic [9:0] product;
        product = 10'((18'(step) * 18'(ratio) + 18'd128) >> 8);
        return (product > 10'd255) ? 8'd255 : product[7:0];
    endfunction

    logic [1:0] learn_kind;
    logic [1:0] learn_lower;
    logic [7:0] estimate_b0;
    logic [7:0] estimate_b1;
    logic [7:0] estimate_cell;

    assign learn_lower   = (coarse < learn_coarse) ? coarse[1:0] : learn_coarse[1:0];
    assign learn_kind    = kind_of(learn_lower);
    assign estimate_b0   = (learn_kind == 2'd1) ? scaled(step_measured, B0OverB1)
                         : (learn_kind == 2'd2) ? scaled(step_measured, B0OverCell) : step_measured;
    assign estimate_b1   = (learn_kind == 2'd0) ? scaled(step_measured, B1OverB0)
                         : (learn_kind == 2'd2) ? scaled(step_measured, B1OverCell) : step_measured;
    assign estimate_cell = (learn_kind == 2'd0) ? scaled(step_measured, CellOverB0)
                         : (learn_kind == 2'd1) ? scaled(step_measured, CellOverB1) : step_measured;

    // Neighbour for learning, chosen on the side where the fine code has room
    logic        learn_up;
    logic [15:0] learn_start;

    assign learn_up    = (coarse == 6'd0) || (coarse != 6'd63 && !short_mean[15]);
    assign learn_start = learn_up
        ? ((short_mean > 16'hFFFF - nominal_shift) ? 16'hFFFF : short_mean + nominal_shift)
        : ((short_mean < nominal_shift) ? 16'h0000 : short_mean - nominal_shift);

    // The settled window after a step in lock gives its kind a new step.
    task automatic refresh_step();
        case (refresh_kind)
            2'd1:    step_b1   <= step_measured;
            2'd2:    step_cell <= step_measured;
            default: step_b0   <= step_measured;
        endcase
    endtask

    // SEQUENCE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= RESET;
            state_previous <= RESET;
            phase          <= '0;
            timer          <= '0;
            coarse         <= 6'd32;
            step_b0        <= 8'd77;
            step_b1        <= 8'd77;
            step_cell      <= 8'd77;
            coarse_line    <= 6'd32;
            refresh_pending <= 1'b0;
            refresh_kind   <= '0;
            carrying       <= 1'b0;
            wake_integral  <= '0;
            lock_learn     <= 1'b0;
            phase_hold     <= 1'b0;
            learned_valid  <= 1'b0;
            learn_phase    <= '0;
            learn_coarse   <= '0;
            learn_mean     <= '0;
            good_window    <= 1'b0;
            shift_pending  <= 1'b0;
            retried        <= 1'b0;
            monitor_clean  <= 1'b0;
            count_pending  <= 1'b0;
            last_decision  <= 1'b0;
            codes_valid    <= 1'b0;
            lock           <= 1'b0;
            error          <= 1'b0;
            preset_request <= 1'b1;
            integral_load  <= 1'b0;
            integral_value <= 16'h8000;
            window_start   <= 1'b0;
            stop_pending   <= 1'b0;
            stops          <= '0;
            count_missed   <= 1'b0;
            count_confirmed <= 1'b0;
            confirm_pending <= 1'b0;
            confirm_window <= 1'b0;
            confirm_clean  <= 1'b0;
            error_cause    <= '0;
            tail_served    <= 1'b0;
        end else begin
            state_previous <= state;
            coarse_line    <= coarse;
            last_decision  <= pair[0];
            integral_load  <= 1'b0;
            lock_learn     <= 1'b0;
            window_start   <= 1'b0;
            if (monitor_start)
                monitor_clean <= 1'b1;
            else if (!(state == ACQUIRE || state == MIDDLE || state == LOCKED))
                monitor_clean <= 1'b0;
            // A coarse step does not void the short window, whose tolerance is far wider.
            if (monitor_start) begin
                confirm_window <= count_short;
                confirm_clean  <= count_short;
            end else if (!closed) begin
                confirm_clean <= 1'b0;
            end

            // STOPS AND COUNTS
            // Only the closed states and RETURN act on a stop, so one seen elsewhere is dropped.
            if (stop_seen)                      stop_pending <= 1'b1;
            else if (!(closed || state == RETURN)) stop_pending <= 1'b0;
            if (count_done)                      stops <= '0;
            else if (stop_seen && !stopped_out)  stops <= stops + 3'd1;
            if (count_good || confirm_good) count_confirmed <= 1'b1;
            if (count_good || confirm_good) confirm_pending <= 1'b0;
            if (count_good)                 count_missed    <= 1'b0;

            case (state)
                RESET: state <= BIAS;

                BIAS: begin
                    if (entered)          timer <= 11'(BiasCycles);
                    else if (timer == '0) state <= START;
                    else                  timer <= timer - 11'd1;
                end

                // TAIL CODE AND DIVIDER RELEASE
                START: begin
                    if (entered) begin
                        phase          <= 2'd0;
                        preset_request <= 1'b1;
                        integral_load  <= 1'b1;
                        integral_value <= 16'h8000;
                    end else if (phase == 2'd0) begin
                        if (tail_fail) begin
                            state       <= ERROR;
                            error_cause <= CauseTail;
                        end else if (tail_done) begin
                            preset_request <= 1'b0;
                            timer          <= 11'(ReleaseCycles);
                            phase          <= 2'd1;
                        end
                    end else if (timer == '0) begin
                        state <= SEARCH;
                    end else begin
                        timer <= timer - 11'd1;
                    end
                end

                // BAND SEARCH, THEN PRESET AND RELEASE ON A REFERENCE EDGE
                SEARCH: begin
                    coarse         <= search_coarse;
                    integral_load  <= 1'b1;
                    integral_value <= {search_fine, 8'd0};
                    if (entered) begin
                        phase           <= 2'd0;
                        codes_valid     <= 1'b0;
                        learned_valid   <= 1'b0;
                        lock            <= 1'b0;
                        refresh_pending <= 1'b0;
                        stops           <= '0;
                        count_missed    <= 1'b0;
                        count_confirmed <= 1'b0;
                    end else if (stby) begin
                        state <= STANDBY;
                    end else if (stopped_out) begin
                        state       <= ERROR;
                        error_cause <= CauseReference;
                    end else if (phase == 2'd0) begin
                        if (search_fail) begin
                            state       <= ERROR;
                            error_cause <= CauseSearch;
                        end else if (search_done) begin
                            preset_request <= 1'b1;
                            timer          <= 11'(PresetCycles);
                            phase          <= 2'd1;
                        end
                    end else if (timer != '0) begin
                        timer <= timer - 11'd1;
                    end else if (phase == 2'd1) begin
                        preset_request <= 1'b0;
                        timer          <= 11'(ReleaseCycles);
                        phase          <= 2'd2;
                    end else begin
                        state <= ACQUIRE;
                    end
                end

                // ACQUISITION GEAR AND STEP LEARNING
                ACQUIRE: begin
                    timer <= timer + 11'd1;
                    if (entered)       phase_hold <= (state_previous == WAKE || state_previous == RETURN);
                    else if (hold_end) phase_hold <= 1'b0;
                    if (entered) begin
                        timer           <= '0;
                        good_window     <= 1'b0;
                        shift_pending   <= 1'b0;
                        learn_phase     <= learned_valid ? 2'd0 : 2'd1;
                        count_pending   <= !learned_valid;
                        confirm_pending <= learned_valid;
                        count_confirmed <= 1'b0;
                        monitor_clean   <= 1'b0;
                        confirm_clean   <= 1'b0;
                    end else if (stby) begin
                        state <= STANDBY;
                    end else if (stopped_out) begin
                        state       <= ERROR;
                        error_cause <= CauseReference;
                    end else if (stop_pending) begin
                        state <= RETURN;
                    end else if (timer == 11'(AcquireLimit)) begin
                        retried <= 1'b1;
                        if (retried) begin
                            state       <= ERROR;
                            error_cause <= CauseSearch;
                        end else begin
                            state <= SEARCH;
                        end
                    end else if (shift_pending && window_enable && window_answer && !in_window) begin
                        state       <= ERROR;
                        error_cause <= CauseWindow;
                    end else if (confirm_off || (count_off && count_missed)) begin
                        // A second miss means the reference is not the one the codes were found for
                        if (count_missed) state <= SEARCH;
                        count_missed <= 1'b1;
                    end else if (short_done && (mean_top || mean_bottom) && learn_phase == 2'd1) begin
                        // The search ended more than a fine range away, so the code
                        // steps on the nominal step. A whole window at the end is
                        // asked for, because the first swing of the loop can touch it.
                        if ((mean_top && coarse == 6'd0) || (mean_bottom && coarse == 6'd63)) begin
                            state       <= ERROR;
                            error_cause <= CauseEndCode;
                        end else begin
                            coarse          <= mean_top ? coarse - 6'd1 : coarse + 6'd1;
                            integral_load   <= 1'b1;
                            integral_value  <= mean_top ? accumulator - nominal_shift : accumulator + nominal_shift;
                            good_window     <= 1'b0;
                            refresh_pending <= 1'b0;
                        end
                    end else if (saturated && learn_phase == 2'd2) begin
                        // the second code is out of the fine range, so fall back
                        coarse         <= learn_coarse;
                        integral_load  <= 1'b1;
                        integral_value <= learn_mean;
                        step_b0        <= nominal_step;
                        step_b1        <= nominal_step;
                        step_cell      <= nominal_step;
                        learned_valid  <= 1'b1;
                        learn_phase    <= 2'd0;
                        good_window    <= 1'b0;
                    end else if (saturated && learn_phase == 2'd0) begin
                        if (step_blocked) begin
                            state       <= ERROR;
                            error_cause <= CauseEndCode;
                        end else begin
                            coarse          <= coarse_stepped;
                            integral_load   <= 1'b1;
                            integral_value  <= fine_stepped;
                            good_window     <= 1'b0;
                            shift_pending   <= 1'b0;
                            monitor_clean   <= 1'b0;
                            refresh_pending <= 1'b0;
                        end
                    end else if (count_good) begin
                        count_pending <= 1'b0;
                    end else if (count_off) begin
                        // a settle that slips cycles, so settle again
                        good_window   <= 1'b0;
                        shift_pending <= 1'b0;
                    end else if (shift_pending && reversal && !count_pending) begin
                        state           <= MIDDLE;
                        integral_load   <= 1'b1;
                        integral_value  <= short_mean;
                        refresh_pending <= 1'b0;
                        if (refresh_pending) refresh_step();
                    end else if (short_done) begin
                        good_window <= settle_window;
                        if (settle_window && good_window) begin
                            if (learn_phase == 2'd1) begin
                                learn_mean     <= short_mean;
                                learn_coarse   <= coarse;
                                coarse         <= learn_up ? coarse + 6'd1 : coarse - 6'd1;
                                integral_load  <= 1'b1;
                                integral_value <= learn_start;
                                learn_phase    <= 2'd2;
                                good_window    <= 1'b0;
                                timer          <= '0;
                            end else begin
                                if (learn_phase == 2'd2) begin
                                    step_b0       <= estimate_b0;
                                    step_b1       <= estimate_b1;
                                    step_cell     <= estimate_cell;
                                    learned_valid <= 1'b1;
                                    learn_phase   <= 2'd0;
                                end
                                shift_pending <= 1'b1;
                                window_start  <= !shift_pending;
                            end
                        end
                    end
                end

                // MIDDLE AND LOW GEAR
                MIDDLE, LOCKED: begin
                    timer <= timer + 11'd1;
                    if (entered)       phase_hold <= (state == MIDDLE && state_previous == ACQUIRE);
                    else if (hold_end) phase_hold <= 1'b0;
                    if (entered) begin
                        timer         <= '0;
                        good_window   <= 1'b0;
                        shift_pending <= 1'b0;
                        codes_valid   <= 1'b1;
                    end else if (stby) begin
                        state <= STANDBY;
                        lock  <= 1'b0;
                    end else if (stopped_out) begin
                        state       <= ERROR;
                        error_cause <= CauseReference;
                    end else if (stop_pending) begin
                        state <= RETURN;
                        lock  <= 1'b0;
                    end else if (count_off || confirm_off) begin
                        // The first miss may be a stop too short for the watchdog, so the
                        // loop realigns the dividers and only a second miss searches.
                        if (count_missed) state <= SEARCH;
                        else              state <= RETURN;
                        count_missed <= 1'b1;
                        lock         <= 1'b0;
                    end else if (long_done && long_imbalance > 8'd96) begin
                        state <= RETURN;
                        lock  <= 1'b0;
                    end else if (saturated) begin
                        if (step_blocked) begin
                            state       <= ERROR;
                            error_cause <= CauseEndCode;
                        end else begin
                            coarse          <= coarse_stepped;
                            integral_load   <= 1'b1;
                            integral_value  <= fine_stepped;
                            monitor_clean   <= 1'b0;
                            good_window     <= 1'b0;
                            shift_pending   <= 1'b0;
                            lock            <= 1'b0;
                            state           <= MIDDLE;
                            learn_mean      <= accumulator;
                            refresh_kind    <= saturation_kind;
                            refresh_pending <= 1'b1;
                        end
                    end else if (state == MIDDLE && window_enable && window_answer && !in_window) begin
                        state       <= ERROR;
                        error_cause <= CauseWindow;
                    end else if (state == MIDDLE) begin
                        if (shift_pending && reversal && (window_answer || !window_enable)) begin
                            state           <= LOCKED;
                            integral_load   <= 1'b1;
                            integral_value  <= short_mean;
                            refresh_pending <= 1'b0;
                            if (refresh_pending) refresh_step();
                        end else if (short_done && settle_window) begin
                            shift_pending <= 1'b1;
                        end
                    end else if (short_done && !lock && lock_window && count_confirmed && !count_missed) begin
                        lock       <= 1'b1;
                        lock_learn <= 1'b1;
                        retried    <= 1'b0;
                    end
                end

                // RETURN OF THE REFERENCE
                // The dividers are preset and released on a reference edge, so the
                // loop re-enters ACQUIRE from its held codes in phase, as after a wake.
                RETURN: begin
                    if (entered || stop_pending) begin
                        phase          <= 2'd0;
                        timer          <= 11'(PresetCycles);
                        preset_request <= 1'b1;
                        stop_pending   <= 1'b0;
                        lock           <= 1'b0;
                    end else if (stby) begin
                        state <= STANDBY;
                    end else if (stopped_out) begin
                        state       <= ERROR;
                        error_cause <= CauseReference;
                    end else if (timer != '0) begin
                        timer <= timer - 11'd1;
                    end else if (phase == 2'd0) begin
                        preset_request <= 1'b0;
                        timer          <= 11'(ReleaseCycles);
                        phase          <= 2'd1;
                    end else begin
                        state <= ACQUIRE;
                    end
                end

                // STANDBY AND WAKE
                STANDBY: begin
                    preset_request <= 1'b1;
                    if (!entered && !stby) state <= WAKE;
                end

                // The predicted shift lands on the integral, and whatever leaves
                // the fine range is carried into the coarse code, one step a cycle.
                WAKE: begin
                    if (entered) begin
                        phase           <= 2'd0;
                        timer           <= 11'(WakeCycles);
                        refresh_pending <= 1'b0;
                        stops           <= '0;
                        count_missed    <= 1'b0;
                        carrying        <= codes_valid && shift_valid;
                        tail_served     <= codes_valid && shift_valid && (wake_tail_learned || tail_trims_written);
                        wake_integral   <= $signed({3'b000, accumulator}) + (19'(predicted_shift) <<< 8);
                    end else begin
                        if (carrying) begin
                            integral_load  <= 1'b1;
                            integral_value <= carry_clamped;
                            wake_integral  <= carry_next;
                            if (carry_top)         coarse   <= coarse - 6'd1;
                            else if (carry_bottom) coarse   <= coarse + 6'd1;
                            else                   carrying <= 1'b0;
                        end
                        case (phase)
                            // SETTLED AMPLITUDE READ
                            // tail_nudge is high once the timer and the carry have ended, so the
                            // tail code, the integral and the divider release all change on one edge.
                            2'd0: begin
                                if (timer != '0) begin
                                    timer <= timer - 11'd1;
                                end else if (!carrying) begin
                                    if (tail_served && (tail_step_up || tail_step_down)) begin
                                        integral_load  <= 1'b1;
                                        integral_value <= tail_clamped;
                                        wake_integral  <= tail_moved;
                                        carrying       <= tail_out;
                                    end
                                    if (tail_served && (tail_step_up || tail_step_down) && tail_out) begin
                                        phase <= 2'd2;
                                    end else begin
                                        preset_request <= 1'b0;
                                        timer          <= 11'(ReleaseCycles - 1);
                                        phase          <= 2'd1;
                                    end
                                end
                            end

                            // a tail move that left the fine range is carried first
                            2'd2: begin
                                if (!carrying) begin
                                    preset_request <= 1'b0;
                                    timer          <= 11'(ReleaseCycles - 1);
                                    phase          <= 2'd1;
                                end
                            end

                            default: begin
                                if (timer != '0)      timer <= timer - 11'd1;
                                else if (codes_valid) state <= ACQUIRE;
                                else                  state <= START;
                            end
                        endcase
                    end
                end

                default: begin
                    error          <= 1'b1;
                    lock           <= 1'b0;
                    codes_valid    <= 1'b0;
                    preset_request <= 1'b1;
                end
            endcase
        end
    end

    // START PULSES
    assign tail_start      = entered && state == START;
    assign tail_nudge      = !entered && state == WAKE && phase == 2'd0 && timer == '0 && !carrying;
    assign tail_restore    = entered && state == WAKE && codes_valid && shift_valid;
    assign sleep_entered   = entered && state == STANDBY;
    assign search_start    = entered && state == SEARCH;
    assign search_run      = (state == SEARCH);
    // After a miss the fresh window is a full one, so it judges to within one count.
    assign count_short     = closed && confirm_pending && !count_missed;
    assign count_abort     = entered && (state == WAKE || state == RETURN);
    assign monitor_start   = count_ready && !entered
                             && (state == MIDDLE || state == LOCKED
                                 || (state == ACQUIRE && (confirm_pending || (count_pending && shift_pending))));
    assign windows_restart = entered || integral_load || hold_end;

    // GEAR
    always_comb begin
        case (state)
            MIDDLE:  gear = 2'd1;
            LOCKED:  gear = 2'd2;
            default: gear = 2'd0;
        endcase
    end

    // The oscillator restarts from rest with up to half a cycle of phase.
    // The proportional unit alone pulls that in, until the first reversal
    // or 8 cycles, so the integral does not wind up on it. MIDDLE inherits
    // up to one acquisition step of phase (about 6 ps), which its small unit
    // takes up to 17 decisions to pull in, so it holds the integral too,
    // until a reversal from its third cycle on (the first ones still show
    // the handover) or 16 cycles.
    localparam int unsigned HoldCycles = 8;

    assign hold_end      = phase_hold && !entered
                           && ((state == ACQUIRE && (reversal || timer >= 11'(HoldCycles)))
                               || (state == MIDDLE && ((reversal && timer >= 11'd2) || timer >= 11'(2 * HoldCycles))));
    assign integral_hold = !closed || (phase_hold && (state == ACQUIRE || state == MIDDLE));

    // The clock stops only after the first STANDBY cycle has turned the
    // blocks off and preset the dividers.
    assign sleeping = (state == STANDBY) && !entered;

    // BLOCK ENABLES
    // Registered, so a state change that flips several bits cannot glitch them.
    logic running;

    assign running = closed || state == START || state == SEARCH || state == WAKE || state == RETURN;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bias_en <= 1'b0;
            tail_en <= 1'b0;
            amp_en  <= 1'b0;
            bank_en <= 1'b0;
            sel_acq <= 1'b0;
            sel_low <= 1'b0;
        end else begin
            bias_en <= running || state == BIAS;
            tail_en <= running;
            amp_en  <= state == START || state == WAKE;   // only while the tail is trimmed
            bank_en <= running;
            sel_acq <= (state == ACQUIRE);
            sel_low <= (state == MIDDLE || state == LOCKED);
        end
    end

endmodule
