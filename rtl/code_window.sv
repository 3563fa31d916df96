// Checks a settled code against the 147 to 153 MHz code window interpolated for the present temperature.
module code_window (
    input  logic [5:0]        coarse,
    input  logic [7:0]        fine,
    input  logic [7:0]        step,          // fine LSB per coarse step
    input  logic signed [7:0] temperature,   // degrees C
    input  logic signed [7:0] trim_low,      // T1
    input  logic signed [7:0] trim_high,     // T2
    input  logic [13:0]       slow_low,      // {coarse, fine} for 147 MHz at T1
    input  logic [13:0]       fast_low,      // 153 MHz at T1
    input  logic [13:0]       slow_high,     // 147 MHz at T2
    input  logic [13:0]       fast_high,     // 153 MHz at T2
    input  logic [7:0]        margin,        // fine LSB
    output logic              in_window
);

    // Codes are placed on one line in fine LSB that rises with frequency, so
    // coarse 0 (the top of the band) sits highest.
    function automatic logic signed [17:0] position(input logic [5:0] code_coarse,
                                                    input logic [7:0] code_fine,
                                                    input logic [7:0] code_step);
        logic [17:0] product;
        product = {12'd0, 6'd63 - code_coarse} * {10'd0, code_step};
        return $signed(product + {10'd0, code_fine});
    endfunction

    logic signed [17:0] here;
    logic signed [17:0] slow_at_low;
    logic signed [17:0] slow_at_high;
    logic signed [17:0] fast_at_low;
    logic signed [17:0] fast_at_high;
    logic signed [9:0]  span;
    logic signed [9:0]  offset;
    logic signed [17:0] margin_signed;
    logic signed [17:0] slow_gap;
    logic signed [17:0] fast_gap;
    logic signed [17:0] slow_drift;
    logic signed [17:0] fast_drift;
    logic signed [27:0] slow_left;
    logic signed [27:0] slow_right;
    logic signed [27:0] fast_left;
    logic signed [27:0] fast_right;

    assign here         = position(coarse, fine, step);
    assign slow_at_low  = position(slow_low[13:8], slow_low[7:0], step);
    assign fast_at_low  = position(fast_low[13:8], fast_low[7:0], step);
    assign slow_at_high = position(slow_high[13:8], slow_high[7:0], step);
    assign fast_at_high = position(fast_high[13:8], fast_high[7:0], step);

    // INTERPOLATION WITHOUT DIVISION
    // limit = at_low + (at_high - at_low) * offset / span, so both sides are
    // multiplied by span, which is made positive first. Equal trim
    // temperatures use the T1 limits.
    always_comb begin
        span   = 10'(trim_high) - 10'(trim_low);
        offset = 10'(temperature) - 10'(trim_low);
        if (span == 0) begin
            span   = 10'sd1;
            offset = 10'sd0;
        end else if (span < 0) begin
            span   = -span;
            offset = -offset;
        end
    end

    assign margin_signed = $signed({10'd0, margin});
    assign slow_gap      = here + margin_signed - slow_at_low;
    assign fast_gap      = here - margin_signed - fast_at_low;
    assign slow_drift    = slow_at_high - slow_at_low;
    assign fast_drift    = fast_at_high - fast_at_low;

    assign slow_left  = 28'(slow_gap) * 28'(span);
    assign slow_right = 28'(slow_drift) * 28'(offset);
    assign fast_left  = 28'(fast_gap) * 28'(span);
    assign fast_right = 28'(fast_drift) * 28'(offset);

    assign in_window = (slow_left >= slow_right) && (fast_left <= fast_right);

endmodule
