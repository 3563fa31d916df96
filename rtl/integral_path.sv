// Integrates decision pairs into the fine code through a first-order sigma-delta modulator.
module integral_path #(
    parameter int unsigned StepWidth = 10
) (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic                 decision_early,
    input  logic                 decision_late,
    input  logic [StepWidth-1:0] step,          // 1/256 fine LSB per decision
    input  logic                 hold,
    input  logic                 load,
    input  logic [15:0]          load_value,    // 8 integer, 8 fraction bits
    output logic [1:0]           pair,          // {early, late} as integrated
    output logic [15:0]          accumulator,
    output logic [7:0]           fine
);

    localparam int unsigned AccWidth = 16;

    // INTEGRATOR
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

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pair        <= 2'b01;
            accumulator <= '0;
        end else begin
            pair <= {decision_early, decision_late};
            if (load)
                accumulator <= load_value;
            else if (!hold)
                accumulator <= accumulator_next;
        end
    end

    // SIGMA-DELTA MODULATOR
    logic [7:0] modulator_state;
    logic [8:0] modulator_sum;
    logic [8:0] fine_sum;
    logic [7:0] fine_dithered;

    assign modulator_sum = {1'b0, accumulator[7:0]} + {1'b0, modulator_state};
    assign fine_sum      = {1'b0, accumulator[15:8]} + {8'd0, modulator_sum[8]};
    assign fine_dithered = fine_sum[8] ? 8'd255 : fine_sum[7:0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            modulator_state <= '0;
            fine            <= '0;
        end else if (load) begin
            fine            <= load_value[15:8];
        end else begin
            modulator_state <= modulator_sum[7:0];
            fine            <= fine_dithered;
        end
    end

endmodule
