// Checks a settled code against the 147 to 153 MHz code window interpolated for the present temperature.
module code_window (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              start,
    input  logic [5:0]        coarse,
    input  logic [7:0]        fine,
    input  logic [7:0]        step_b0,       // fine LSB per coarse step of each kind
    input  logic [7:0]        step_b1,
    input  logic [7:0]        step_cell,
    input  logic signed [7:0] temperature,   // degrees C
    input  logic signed [7:0] trim_low,      // T1
    input  logic signed [7:0] trim_high,     // T2
    input  logic [13:0]       slow_low,      // {coarse, fine} for 147 MHz at T1
    input  logic [13:0]       fast_low,      // 153 MHz at T1
    input  logic [13:0]       slow_high,     // 147 MHz at T2
    input  logic [13:0]       fast_high,     // 153 MHz at T2
    input  logic [7:0]        margin,        // fine LSB
    output logic              checked,       // in_window holds the answer
    output logic              in_window
);

    // Codes are placed on one line in fine LSB that rises with frequency, so
    // coarse 0 (the top of the band) sits highest, each coarse transition
    // counted with the learned step of its kind, and
    //   limit = at_low + (at_high - at_low) * offset / span.
    // Both sides of each bound are multiplied by span, made positive first,
    // so no divider is needed. Equal trim temperatures use the T1 limits.
    // One multiplier serves all eight products, a cycle each.

    // TEMPERATURE TERMS
    logic signed [9:0] span;
    logic signed [9:0] offset;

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

    // SHARED MULTIPLIER
    logic [3:0]         product_index;
    logic [5:0]         held_coarse;
    logic [7:0]         held_fine;
    logic signed [17:0] slow_gap;      // here + margin - slow limit at T1
    logic signed [17:0] fast_gap;      // here - margin - fast limit at T1
    logic signed [17:0] slow_drift;    // slow limit at T2 - at T1
    logic signed [17:0] fast_drift;
    logic signed [27:0] left;
    logic               slow_ok;
    logic signed [17:0] factor;
    logic signed [9:0]  scale;
    logic signed [17:0] addend;
    logic signed [27:0] product;

    // Transitions of each kind between a code and coarse 63, fine 0
    function automatic logic signed [17:0] position(input logic [5:0] code, input logic [7:0] fine_code,
                                                    input logic [7:0] b0, input logic [7:0] b1,
                                                    input logic [7:0] thermometer);
        logic [6:0] code_wide;
        logic [5:0] count_b0;
        logic [4:0] count_b1;
        logic [3:0] count_cell;
        code_wide  = {1'b0, code};
        count_b0   = 6'(7'd32 - ((code_wide + 7'd1) >> 1));
        count_b1   = 5'(7'd16 - ((code_wide + 7'd2) >> 2));
        count_cell = 4'(7'd15 - (code_wide >> 2));
        return 18'(count_b0 * b0) + 18'(count_b1 * b1) + 18'(count_cell * thermometer) + 18'(fine_code);
    endfunction

    logic signed [17:0] held_position;
    logic signed [17:0] slow_low_position;
    logic signed [17:0] fast_low_position;
    logic signed [17:0] slow_high_position;
    logic signed [17:0] fast_high_position;

    logic [5:0] slow_low_coarse;
    logic [5:0] fast_low_coarse;
    logic [5:0] slow_high_coarse;
    logic [5:0] fast_high_coarse;
    logic [7:0] slow_low_fine;
    logic [7:0] fast_low_fine;
    logic [7:0] slow_high_fine;
    logic [7:0] fast_high_fine;

    assign {slow_low_coarse, slow_low_fine}   = slow_low;
    assign {fast_low_coarse, fast_low_fine}   = fast_low;
    assign {slow_high_coarse, slow_high_fine} = slow_high;
    assign {fast_high_coarse, fast_high_fine} = fast_high;

    assign held_position      = position(held_coarse, held_fine, step_b0, step_b1, step_cell);
    assign slow_low_position  = position(slow_low_coarse, slow_low_fine, step_b0, step_b1, step_cell);
    assign fast_low_position  = position(fast_low_coarse, fast_low_fine, step_b0, step_b1, step_cell);
    assign slow_high_position = position(slow_high_coarse, slow_high_fine, step_b0, step_b1, step_cell);
    assign fast_high_position = position(fast_high_coarse, fast_high_fine, step_b0, step_b1, step_cell);

    always_comb begin
        factor = '0;
        scale  = '0;
        addend = '0;
        case (product_index)
            4'd1: begin
                factor = held_position - slow_low_position;
                scale  = 10'sd1;
                addend = $signed({10'd0, margin});
            end
            4'd2: begin
                factor = held_position - fast_low_position;
                scale  = 10'sd1;
                addend = -$signed({10'd0, margin});
            end
            4'd3: begin
                factor = slow_high_position - slow_low_position;
                scale  = 10'sd1;
            end
            4'd4: begin
                factor = fast_high_position - fast_low_position;
                scale  = 10'sd1;
            end
            4'd5: begin
                factor = slow_gap;
                scale  = span;
            end
            4'd6: begin
                factor = slow_drift;
                scale  = offset;
            end
            4'd7: begin
                factor = fast_gap;
                scale  = span;
            end
            4'd8: begin
                factor = fast_drift;
                scale  = offset;
            end
            default: ;
        endcase
    end

    assign product = 28'(factor) * 28'(scale) + 28'(addend);

    // SEQUENCE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            product_index <= '0;
            held_coarse   <= '0;
            held_fine     <= '0;
            slow_gap      <= '0;
            fast_gap      <= '0;
            slow_drift    <= '0;
            fast_drift    <= '0;
            left          <= '0;
            slow_ok       <= 1'b0;
            checked       <= 1'b0;
            in_window     <= 1'b0;
        end else if (start) begin
            product_index <= 4'd1;
            held_coarse   <= coarse;
            held_fine     <= fine;
            checked       <= 1'b0;
        end else if (product_index != '0) begin
            product_index <= (product_index == 4'd8) ? 4'd0 : product_index + 4'd1;
            case (product_index)
                4'd1:    slow_gap   <= product[17:0];
                4'd2:    fast_gap   <= product[17:0];
                4'd3:    slow_drift <= product[17:0];
                4'd4:    fast_drift <= product[17:0];
                4'd5:    left       <= product;
                4'd6:    slow_ok    <= (left >= product);
                4'd7:    left       <= product;
                default: begin
                    in_window <= slow_ok && (left <= product);
                    checked   <= 1'b1;
                end
            endcase
        end
    end

endmodule
