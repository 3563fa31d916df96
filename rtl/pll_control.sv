// Logic of the PLL, clocked from the reference divided by two.
module pll_control (
    input  logic        ref_clk,
    input  logic        enable,
    input  logic        stby,
    input  logic        up,
    input  logic        div64,
    input  logic        amp_low,
    input  logic        amp_high,
    input  logic        spi_sclk,
    input  logic        spi_csn,
    input  logic        spi_mosi,
    output logic        spi_miso,
    output logic        clk_logic,
    output logic [7:0]  fine,
    output logic [14:0] therm,
    output logic [1:0]  bin,
    output logic [3:0]  tail,
    output logic        sel_low,
    output logic        sel_acq,
    output logic        div_preset,
    output logic        bias_en,
    output logic        tail_en,
    output logic        bank_en,
    output logic        amp_en,
    output logic        lock,
    output logic        error
);

    // CLOCKS AND RESETS
    logic ref_core;       // reference, stopped while asleep
    logic ref_rst_n;
    logic logic_rst_n;
    logic clk_core;
    logic stby_synced;
    logic sleeping;

    // The gate takes the stby pin itself, so the reference runs whenever stby is low and
    // a wake cannot be lost however short the pulse. Its flop is the only one left on the
    // free-running reference, and it has half a reference period to settle.
    clock_gate reference_gate (
        .clk   (ref_clk),
        .rst_n (enable),
        .run   (!(sleeping && stby)),
        .gated (ref_core)
    );

    reset_sync ref_reset (
        .clk      (ref_core),
        .rst_n    (enable),
        .synced_n (ref_rst_n)
    );

    clock_div2 divider (
        .clk   (ref_core),
        .rst_n (ref_rst_n),
        .out   (clk_logic)
    );

    assign clk_core = clk_logic;

    reset_sync logic_reset (
        .clk      (clk_core),
        .rst_n    (enable),
        .synced_n (logic_rst_n)
    );

    synchroniser stby_sync (
        .clk   (clk_core),
        .rst_n (logic_rst_n),
        .in    (stby),
        .out   (stby_synced)
    );

    // REFERENCE DOMAIN
    logic decision_early;
    logic decision_late;
    logic preset_request;

    decision_deserialiser deserialiser (
        .ref_clk        (ref_core),
        .rst_n          (ref_rst_n),
        .up             (up),
        .decision_early (decision_early),
        .decision_late  (decision_late)
    );

    // The dividers are released on a reference rising edge.
    always_ff @(posedge ref_core or negedge ref_rst_n) begin
        if (!ref_rst_n) div_preset <= 1'b1;
        else            div_preset <= preset_request;
    end

    // REFERENCE WATCHDOG
    // The lock output is gated in the div64 domain, because a stopped reference
    // also stops every flop of the logic.
    logic reference_lost;
    logic stop_toggle;
    logic stop_toggle_synced;
    logic stop_acknowledge;
    logic stop_seen;
    logic lock_flag;

    reference_watchdog watchdog (
        .ref_clk      (ref_core),
        .ref_rst_n    (ref_rst_n),
        .div64        (div64),
        .rst_n        (enable),
        .acknowledge  (stop_acknowledge),
        .lost         (reference_lost),
        .event_toggle (stop_toggle)
    );

    synchroniser stop_sync (
        .clk   (clk_core),
        .rst_n (logic_rst_n),
        .in    (stop_toggle),
        .out   (stop_toggle_synced)
    );

    always_ff @(posedge clk_core or negedge logic_rst_n) begin
        if (!logic_rst_n) stop_acknowledge <= 1'b0;
        else              stop_acknowledge <= stop_toggle_synced;
    end

    assign stop_seen = (stop_toggle_synced != stop_acknowledge);
    assign lock      = lock_flag && !reference_lost;

    // INPUT SYNCHRONISERS
    logic amp_low_synced;
    logic amp_high_synced;

    synchroniser #(.Width(2)) amp_sync (
        .clk   (clk_core),
        .rst_n (logic_rst_n),
        .in    ({amp_low, amp_high}),
        .out   ({amp_low_synced, amp_high_synced})
    );

    // REGISTERS
    logic [6:0]         address;
    logic               write;
    logic [15:0]        write_data;
    logic [15:0]        read_data;
    logic               window_enable;
    logic [1:0]         window_select;
    logic [9:0]         step_acq;
    logic [9:0]         step_middle;
    logic [9:0]         step_low;
    logic [7:0]         nominal_step;
    logic [3:0]         tail_start_code;
    logic signed [7:0]  temperature;
    logic signed [7:0]  trim_low;
    logic signed [7:0]  trim_high;
    logic [13:0]        slow_low;
    logic [13:0]        fast_low;
    logic [13:0]        slow_high;
    logic [13:0]        fast_high;
    logic [7:0]         margin;
    logic [3:0]         state_code;
    logic               codes_valid;
    logic [5:0]         coarse;
    logic [15:0]        accumulator;
    logic [7:0]         step_b0;
    logic [7:0]         step_b1;
    logic [7:0]         step_cell;
    logic               temperature_written;
    logic [2:0]         error_cause;
    logic [3:0]         tail_low;
    logic [3:0]         tail_high;
    logic               tail_trims_written;
    logic [7:0]         tail_step;

    spi_port spi (
        .rst_n      (enable),
        .sclk       (spi_sclk),
        .csn        (spi_csn),
        .mosi       (spi_mosi),
        .miso       (spi_miso),
        .address    (address),
        .read_data  (read_data),
        .write      (write),
        .write_data (write_data)
    );

    register_file registers (
        .sclk          (spi_sclk),
        .spi_rst_n     (enable),
        .csn           (spi_csn),
        .address       (address),
        .write         (write),
        .write_data    (write_data),
        .read_data     (read_data),
        .clk           (clk_core),
        .rst_n         (logic_rst_n),
        .state         (state_code),
        .lock          (lock_flag),
        .error         (error),
        .error_cause   (error_cause),
        .codes_valid   (codes_valid),
        .coarse        (coarse),
        .fine          (accumulator[15:8]),
        .learned_step  (step_b0),
        .step_b1       (step_b1),
        .step_cell     (step_cell),
        .tail          (tail),
        .window_enable (window_enable),
        .window_select (window_select),
        .step_acq      (step_acq),
        .step_middle   (step_middle),
        .step_low      (step_low),
        .nominal_step  (nominal_step),
        .tail_start    (tail_start_code),
        .temperature   (temperature),
        .trim_low      (trim_low),
        .trim_high     (trim_high),
        .slow_low      (slow_low),
        .fast_low      (fast_low),
        .slow_high     (slow_high),
        .fast_high     (fast_high),
        .margin        (margin),
        .tail_low      (tail_low),
        .tail_high     (tail_high),
        .tail_trims_written (tail_trims_written),
        .tail_step     (tail_step),
        .temperature_written (temperature_written)
    );

    // DIV64 COUNT
    logic [10:0] window_length;
    logic        count_start;
    logic        count_ready;
    logic        count_done;
    logic        count_discarded;
    logic        count_short;
    logic        count_abort;
    logic [11:0] count;
    logic [10:0] count_length;
    logic        count_request;
    logic        count_acknowledge;
    logic [11:0] count_async;
    logic        search_count_start;
    logic        monitor_start;

    // The short window confirms a return to ACQUIRE within the relock time.
    assign window_length = count_short ? 11'd64 : (11'd128 << window_select);
    assign count_start   = search_count_start || monitor_start;

    count_window window (
        .clk          (clk_core),
        .rst_n        (logic_rst_n),
        .start        (count_start),
        .spoil        (stop_seen || count_abort),
        .length       (window_length),
        .ready        (count_ready),
        .done         (count_done),
        .discarded    (count_discarded),
        .count        (count),
        .count_length (count_length),
        .request      (count_request),
        .acknowledge  (count_acknowledge),
        .count_async  (count_async)
    );

    div64_counter counter (
        .div64       (div64),
        .rst_n       (enable),
        .request     (count_request),
        .acknowledge (count_acknowledge),
        .count       (count_async)
    );

    // TAIL TRIM
    logic tail_start;
    logic tail_nudge;
    logic tail_restore;
    logic tail_step_up;
    logic tail_step_down;
    logic tail_done;
    logic tail_fail;
    logic [3:0] wake_tail;
    logic       wake_tail_learned;

    tail_trim trim (
        .clk        (clk_core),
        .rst_n      (logic_rst_n),
        .start      (tail_start),
        .nudge      (tail_nudge),
        .restore    (tail_restore),
        .restore_code (wake_tail),
        .start_code (tail_start_code),
        .amp_low    (amp_low_synced),
        .amp_high   (amp_high_synced),
        .tail       (tail),
        .step_up    (tail_step_up),
        .step_down  (tail_step_down),
        .done       (tail_done),
        .fail       (tail_fail)
    );

    // BAND SEARCH
    logic       search_start;
    logic       search_run;
    logic       search_done;
    logic       search_fail;
    logic [5:0] search_coarse;
    logic [7:0] search_fine;

    band_search search (
        .clk         (clk_core),
        .rst_n       (logic_rst_n),
        .start       (search_start),
        .run         (search_run),
        .target      (count_length),
        .count_ready (count_ready),
        .count_done  (count_done),
        .count_discarded (count_discarded),
        .count       (count),
        .count_start (search_count_start),
        .coarse      (search_coarse),
        .fine        (search_fine),
        .done        (search_done),
        .fail        (search_fail)
    );

    // INTEGRAL PATH
    logic [1:0]  gear;
    logic [9:0]  step;
    logic        integral_hold;
    logic        integral_load;
    logic [15:0] integral_value;
    logic [1:0]  pair;

    always_comb begin
        case (gear)
            2'd0:    step = step_acq;
            2'd1:    step = step_middle;
            default: step = step_low;
        endcase
    end

    integral_path integral (
        .clk            (clk_core),
        .rst_n          (logic_rst_n),
        .decision_early (decision_early),
        .decision_late  (decision_late),
        .step           (step),
        .hold           (integral_hold),
        .load           (integral_load),
        .load_value     (integral_value),
        .pair           (pair),
        .accumulator    (accumulator),
        .fine           (fine)
    );

    // DECISION WINDOWS
    logic        windows_restart;
    logic        short_done;
    logic [5:0]  short_imbalance;
    logic [15:0] short_mean;
    logic        short_long_run;
    logic        long_done;
    logic [7:0]  long_imbalance;

    decision_windows windows (
        .clk             (clk_core),
        .rst_n           (logic_rst_n),
        .restart         (windows_restart),
        .pair            (pair),
        .accumulator     (accumulator),
        .short_done      (short_done),
        .short_imbalance (short_imbalance),
        .short_mean      (short_mean),
        .short_long_run  (short_long_run),
        .long_done       (long_done),
        .long_imbalance  (long_imbalance)
    );

    // CODE WINDOW
    logic window_start;
    logic window_checked;
    logic in_window;

    code_window code_check (
        .clk         (clk_core),
        .rst_n       (logic_rst_n),
        .start       (window_start),
        .coarse      (coarse),
        .fine        (short_mean[15:8]),
        .step_b0     (step_b0),
        .step_b1     (step_b1),
        .step_cell   (step_cell),
        .temperature (temperature),
        .trim_low    (trim_low),
        .trim_high   (trim_high),
        .slow_low    (slow_low),
        .fast_low    (fast_low),
        .slow_high   (slow_high),
        .fast_high   (fast_high),
        .margin      (margin),
        .checked     (window_checked),
        .in_window   (in_window)
    );

    // DRIFT TABLE
    logic              shift_valid;
    logic signed [9:0] predicted_shift;
    logic              sleep_entered;
    logic              lock_learn;
    logic [8:0]        mean_rounded;
    logic [5:0]        coarse_line;

    assign mean_rounded = {1'b0, short_mean[15:8]} + {8'd0, short_mean[7]};

    drift_table drift (
        .clk                 (clk_core),
        .rst_n               (logic_rst_n),
        .temperature         (temperature),
        .temperature_written (temperature_written),
        .trim_low            (trim_low),
        .trim_high           (trim_high),
        .slow_low            (slow_low),
        .fast_low            (fast_low),
        .slow_high           (slow_high),
        .fast_high           (fast_high),
        .step_b0             (step_b0),
        .step_b1             (step_b1),
        .step_cell           (step_cell),
        .sleep               (sleep_entered),
        .learn               (lock_learn),
        .relevel             (search_start),
        .coarse              (coarse),
        .fine                (mean_rounded[8] ? 8'd255 : mean_rounded[7:0]),
        .tail                (tail),
        .tail_low            (tail_low),
        .tail_high           (tail_high),
        .tail_trims_written  (tail_trims_written),
        .tail_step           (tail_step),
        .shift_valid         (shift_valid),
        .predicted_shift     (predicted_shift),
        .wake_tail           (wake_tail),
        .wake_tail_learned   (wake_tail_learned)
    );

    // SEQUENCER
    sequencer control (
        .clk             (clk_core),
        .rst_n           (logic_rst_n),
        .stby            (stby_synced),
        .stop_seen       (stop_seen),
        .tail_start      (tail_start),
        .tail_nudge      (tail_nudge),
        .tail_restore    (tail_restore),
        .tail_step_up    (tail_step_up),
        .tail_step_down  (tail_step_down),
        .wake_tail_learned (wake_tail_learned),
        .tail_trims_written (tail_trims_written),
        .tail_done       (tail_done),
        .tail_fail       (tail_fail),
        .search_start    (search_start),
        .search_run      (search_run),
        .search_done     (search_done),
        .search_fail     (search_fail),
        .search_coarse   (search_coarse),
        .search_fine     (search_fine),
        .monitor_start   (monitor_start),
        .count_short     (count_short),
        .count_abort     (count_abort),
        .count_ready     (count_ready),
        .count_done      (count_done),
        .count           (count),
        .target          (count_length),
        .pair            (pair),
        .accumulator     (accumulator),
        .gear            (gear),
        .integral_hold   (integral_hold),
        .integral_load   (integral_load),
        .integral_value  (integral_value),
        .windows_restart (windows_restart),
        .short_done      (short_done),
        .short_imbalance (short_imbalance),
        .short_mean      (short_mean),
        .short_long_run  (short_long_run),
        .long_done       (long_done),
        .long_imbalance  (long_imbalance),
        .nominal_step    (nominal_step),
        .tail_step       (tail_step),
        .window_enable   (window_enable),
        .window_start    (window_start),
        .window_checked  (window_checked),
        .in_window       (in_window),
        .state_code      (state_code),
        .coarse          (coarse),
        .coarse_line     (coarse_line),
        .step_b0         (step_b0),
        .step_b1         (step_b1),
        .step_cell       (step_cell),
        .shift_valid     (shift_valid),
        .predicted_shift (predicted_shift),
        .sleep_entered   (sleep_entered),
        .lock_learn      (lock_learn),
        .codes_valid     (codes_valid),
        .lock            (lock_flag),
        .error           (error),
        .error_cause     (error_cause),
        .preset_request  (preset_request),
        .sleeping        (sleeping),
        .bias_en         (bias_en),
        .tail_en         (tail_en),
        .amp_en          (amp_en),
        .bank_en         (bank_en),
        .sel_acq         (sel_acq),
        .sel_low         (sel_low)
    );

    // COARSE BANK LINES
    coarse_decoder decoder (
        .code  (coarse_line),
        .therm (therm),
        .bin   (bin)
    );

endmodule
