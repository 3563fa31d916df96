// Integral path with preset codes and a fixed gear, for the co-simulation benches.
module pll_loop (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        up,
    input  logic        hold,
    input  logic [1:0]  gear,           // 0 acquisition, 1 middle, 2 low
    input  logic [7:0]  fine_preset,
    input  logic [7:0]  frac_preset,
    input  logic [5:0]  coarse_preset,
    input  logic [3:0]  tail_preset,
    output logic        clk_logic,
    output logic [7:0]  fine,
    output logic [14:0] therm,
    output logic [1:0]  bin,
    output logic [3:0]  tail,
    output logic        sel_low,
    output logic        sel_acq
);

    // RESET SYNCHRONISERS
    logic ref_rst_n;
    logic logic_rst_n;

    reset_sync ref_reset (
        .clk      (ref_clk),
        .rst_n    (rst_n),
        .synced_n (ref_rst_n)
    );

    clock_div2 divider (
        .clk   (ref_clk),
        .rst_n (ref_rst_n),
        .out   (clk_logic)
    );

    reset_sync logic_reset (
        .clk      (clk_logic),
        .rst_n    (rst_n),
        .synced_n (logic_rst_n)
    );

    // DECISION DESERIALISER
    logic decision_early;
    logic decision_late;

    decision_deserialiser deserialiser (
        .ref_clk        (ref_clk),
        .rst_n          (ref_rst_n),
        .up             (up),
        .decision_early (decision_early),
        .decision_late  (decision_late)
    );

    // GEAR AND STEP REGISTERS
    logic [9:0] step_acq;
    logic [9:0] step_middle;
    logic [9:0] step_low;
    logic [9:0] step;

    // No write port yet, so the steps keep their reset values.
    always_ff @(posedge clk_logic or negedge logic_rst_n) begin
        if (!logic_rst_n) begin
            step_acq    <= 10'd512;
            step_middle <= 10'd32;
            step_low    <= 10'd1;
        end else begin
            step_acq    <= step_acq;
            step_middle <= step_middle;
            step_low    <= step_low;
        end
    end

    always_comb begin
        case (gear)
            2'd0:    step = step_acq;
            2'd1:    step = step_middle;
            default: step = step_low;
        endcase
    end

    assign sel_acq = (gear == 2'd0);
    assign sel_low = ~sel_acq;

    // INTEGRAL PATH
    // The presets are loaded on the first clk_logic edge after reset, so the
    // registers themselves need only a constant asynchronous reset.
    logic        loaded;
    logic [1:0]  pair;
    logic [15:0] accumulator;
    logic [7:0]  fine_register;
    logic        unused_integral;

    always_ff @(posedge clk_logic or negedge logic_rst_n) begin
        if (!logic_rst_n) loaded <= 1'b0;
        else              loaded <= 1'b1;
    end

    integral_path integral (
        .clk            (clk_logic),
        .rst_n          (logic_rst_n),
        .decision_early (decision_early),
        .decision_late  (decision_late),
        .step           (step),
        .hold           (hold),
        .load           (!loaded),
        .load_value     ({fine_preset, frac_preset}),
        .pair           (pair),
        .accumulator    (accumulator),
        .fine           (fine_register)
    );

    assign unused_integral = ^{pair, accumulator};

    // OUTPUTS
    assign fine = loaded ? fine_register : fine_preset;

    coarse_decoder decoder (
        .code  (coarse_preset),
        .therm (therm),
        .bin   (bin)
    );

    assign tail = tail_preset;

endmodule
