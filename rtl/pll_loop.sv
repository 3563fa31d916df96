// Integral path of the bang-bang loop with its fine-code sigma-delta modulator.
module pll_loop (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        up,
    input  logic        hold,
    input  logic [1:0]  gear,           // 0 acquisition, 1 middle, 2 low
    input  logic [7:0]  fine_preset,
    input  logic [7:0]  frac_preset,
    input  logic [5:0]  coarse_preset,
    input  logic [2:0]  tail_preset,
    output logic        clk_logic,
    output logic [7:0]  fine,
    output logic [14:0] therm,
    output logic [1:0]  bin,
    output logic [2:0]  tail,
    output logic        sel_low,
    output logic        sel_acq
);

    localparam int unsigned AccWidth = 16;  // 8 integer, 8 fraction bits

    // RESET SYNCHRONISERS
    logic [1:0] ref_reset_sync;
    logic       ref_rst_n;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) ref_reset_sync <= 2'b00;
        else        ref_reset_sync <= {ref_reset_sync[0], 1'b1};
    end
    assign ref_rst_n = ref_reset_sync[1];

    clock_div2 divider (
        .clk   (ref_clk),
        .rst_n (ref_rst_n),
        .out   (clk_logic)
    );

    logic [1:0] logic_reset_sync;
    logic       logic_rst_n;

    always_ff @(posedge clk_logic or negedge rst_n) begin
        if (!rst_n) logic_reset_sync <= 2'b00;
        else        logic_reset_sync <= {logic_reset_sync[0], 1'b1};
    end
    assign logic_rst_n = logic_reset_sync[1];

    // DECISION DESERIALISER
    logic decision_late;   // most recent decision
    logic decision_early;  // the one before

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            decision_late  <= 1'b0;
            decision_early <= 1'b0;
        end else begin
            decision_late  <= up;
            decision_early <= decision_late;
        end
    end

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

    // INTEGRATOR
    logic                       loaded;
    logic [1:0]                 pair;
    logic [AccWidth-1:0]        accumulator;
    logic signed [AccWidth+2:0] delta;
    logic signed [AccWidth+2:0] sum;
    logic [AccWidth-1:0]        sum_low;
    logic [AccWidth-1:0]        accumulator_next;

    always_comb begin
        case (pair)
            2'b11:   delta = (AccWidth+3)'(step) << 1;
            2'b00:   delta = -((AccWidth+3)'(step) << 1);
            default: delta = '0;
        endcase
    end

    assign sum     = $signed({3'b000, accumulator}) + delta;
    assign sum_low = sum[AccWidth-1:0];

    always_comb begin
        if (sum < 0)
            accumulator_next = '0;
        else if (sum > $signed((AccWidth+3)'({AccWidth{1'b1}})))
            accumulator_next = '1;
        else
            accumulator_next = sum_low;
    end

    // The presets are loaded on the first clk_logic edge after reset, so the
    // register itself needs only a constant asynchronous reset.
    always_ff @(posedge clk_logic or negedge logic_rst_n) begin
        if (!logic_rst_n) begin
            loaded      <= 1'b0;
            pair        <= 2'b01;
            accumulator <= '0;
        end else begin
            loaded <= 1'b1;
            pair   <= {decision_early, decision_late};
            if (!loaded)
                accumulator <= {fine_preset, frac_preset};
            else if (!hold)
                accumulator <= accumulator_next;
        end
    end

    // SIGMA-DELTA MODULATOR
    logic [7:0] modulator_state;
    logic [8:0] modulator_sum;
    logic [8:0] fine_sum;
    logic [7:0] fine_dithered;
    logic [7:0] fine_register;

    assign modulator_sum = {1'b0, accumulator[7:0]} + {1'b0, modulator_state};
    assign fine_sum      = {1'b0, accumulator[15:8]} + {8'd0, modulator_sum[8]};
    assign fine_dithered = fine_sum[8] ? 8'd255 : fine_sum[7:0];

    always_ff @(posedge clk_logic or negedge logic_rst_n) begin
        if (!logic_rst_n) begin
            modulator_state <= '0;
            fine_register   <= '0;
        end else if (!loaded) begin
            fine_register   <= fine_preset;
        end else begin
            modulator_state <= modulator_sum[7:0];
            fine_register   <= fine_dithered;
        end
    end

    // OUTPUTS
    assign fine = loaded ? fine_register : fine_preset;

    coarse_decoder decoder (
        .code  (coarse_preset),
        .therm (therm),
        .bin   (bin)
    );

    assign tail = tail_preset;

endmodule
