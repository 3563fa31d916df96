// Settled code against temperature every 20 C, learned at each lock and read for the shift on wake.
module drift_table (
    input  logic              clk,
    input  logic              rst_n,
    input  logic signed [7:0] temperature,          // degrees C
    input  logic              temperature_written,
    input  logic signed [7:0] trim_low,             // T1
    input  logic signed [7:0] trim_high,            // T2
    input  logic [13:0]       slow_low,             // {coarse, fine} for 147 MHz at T1
    input  logic [13:0]       fast_low,
    input  logic [13:0]       slow_high,
    input  logic [13:0]       fast_high,
    input  logic [7:0]        step_b0,
    input  logic [7:0]        step_b1,
    input  logic [7:0]        step_cell,
    input  logic              sleep,                // entering standby
    input  logic              learn,                // lock flag rising
    input  logic              relevel,              // a search, so the next lock moves the whole table
    input  logic [5:0]        coarse,
    input  logic [7:0]        fine,                 // settled mean
    input  logic [3:0]        tail,                 // present tail code
    input  logic [3:0]        tail_low,             // tail code chosen at T1
    input  logic [3:0]        tail_high,            // and at T2
    input  logic              tail_trims_written,
    input  logic [7:0]        tail_step,            // fine LSB a tail code
    output logic              shift_valid,
    output logic signed [9:0] predicted_shift,      // fine LSB
    output logic [3:0]        wake_tail,            // tail code of the entry nearest the present temperature
    output logic              wake_tail_learned     // and that entry was learned at a lock, not filled
);

    localparam int Entries = 10;                    // -40 to 140 C
    localparam logic signed [17:0] ShiftLimit = 18'sd510;    // two fine ranges
    localparam logic signed [17:0] LearnLimit = 18'sd510;
    localparam logic signed [17:0] EntryLimit = 18'sd65535;

    // CODE LINE
    // A code sits at its distance in fine LSB from coarse 63, fine 0, summed
    // over the transitions above it with the step of each kind.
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

    logic signed [17:0] entries [0:Entries-1];
    logic [3:0]         entry_tails [0:Entries-1];   // tail code each entry was learned or filled at
    logic [Entries-1:0] entry_learned;

    // INTERPOLATION
    // Segment index and remainder of a temperature on the 20 C grid, clamped
    // at -40 C. The remainder is scaled by 3277 / 65536 for the division by 20.
    function automatic logic [3:0] segment_of(input logic signed [7:0] celsius);
        logic signed [8:0] offset;
        logic [3:0]        index;
        offset = 9'(celsius) + 9'sd40;
        index  = '0;
        for (int k = 1; k < Entries - 1; k++)
            if (offset >= 9'(20 * k)) index = 4'(k);
        return index;
    endfunction

    function automatic logic [4:0] remainder_of(input logic signed [7:0] celsius, input logic [3:0] index);
        logic signed [8:0] offset;
        offset = 9'(celsius) + 9'sd40;
        if (offset <= 0) return '0;
        return 5'(offset - 9'(20 * index));
    endfunction

    logic signed [7:0]  sleep_temperature;
    logic               sleep_known;
    logic signed [7:0]  point_temperature;   // present, or the one of a lock being learned
    logic [3:0]         point_segment;
    logic [4:0]         point_remainder;
    logic signed [17:0] point_value;
    logic [3:0]         sleep_segment;
    logic [4:0]         sleep_remainder;
    logic signed [17:0] sleep_value;

    function automatic logic signed [17:0] between(input logic signed [17:0] lower, input logic signed [17:0] upper,
                                                   input logic [4:0] remainder);
        logic signed [39:0] scaled;
        scaled = 40'(upper - lower) * 40'(remainder) * 40'sd3277 + 40'sd32768;
        return lower + 18'(scaled >>> 16);
    endfunction

    assign point_segment   = segment_of(point_temperature);
    assign point_remainder = remainder_of(point_temperature, point_segment);
    assign sleep_segment   = segment_of(sleep_temperature);
    assign sleep_remainder = remainder_of(sleep_temperature, sleep_segment);
    assign point_value     = between(entries[point_segment], entries[point_segment + 4'd1], point_remainder);
    logic [3:0] nearest;

    assign nearest           = point_segment + {3'd0, point_remainder >= 5'd10};
    assign wake_tail         = entry_tails[nearest];
    assign wake_tail_learned = entry_learned[nearest];
    assign sleep_value     = between(entries[sleep_segment], entries[sleep_segment + 4'd1], sleep_remainder);

    // PREDICTION
    logic               table_ready;
    logic               busy;
    logic signed [17:0] shift_full;

    assign shift_full      = point_value - sleep_value;
    assign predicted_shift = (shift_full > ShiftLimit) ? 10'sd510
                           : (shift_full < -ShiftLimit) ? -10'sd510 : 10'(shift_full);
    assign shift_valid     = table_ready && !busy && sleep_known && temperature_written;

    // STRAIGHT LINE THROUGH THE TRIMS
    // The mid position of the two trims at T1 and at T2 gives the slope per
    // degree with 8 fraction bits, from one serial division.
    logic signed [17:0] sum_low;      // twice the mid position at T1
    logic signed [17:0] sum_high;
    logic signed [17:0] sum_rise;
    logic signed [9:0]  span;
    logic [24:0]        dividend;
    logic [9:0]         divisor;
    logic               negative;

    assign sum_low  = position(slow_low[13:8], slow_low[7:0], step_b0, step_b1, step_cell)
                    + position(fast_low[13:8], fast_low[7:0], step_b0, step_b1, step_cell);
    assign sum_high = position(slow_high[13:8], slow_high[7:0], step_b0, step_b1, step_cell)
                    + position(fast_high[13:8], fast_high[7:0], step_b0, step_b1, step_cell);
    function automatic logic signed [17:0] stair(input logic [7:0] step, input logic [3:0] code,
                                                 input logic [3:0] base);
        logic signed [17:0] codes;
        codes = 18'($signed({1'b0, code})) - 18'($signed({1'b0, base}));
        return 18'($signed({10'd0, step})) * codes;
    endfunction

    // With tail trims the line is a staircase: the fixed-code slope between the trims,
    // and one tail step up at each code the interpolated tail code rises by.
    logic signed [17:0] tail_rise;

    assign tail_rise = tail_trims_written ? stair(tail_step, tail_high, tail_low) : '0;
    assign sum_rise = sum_high - sum_low - (tail_rise <<< 1);
    assign span     = 10'(trim_high) - 10'(trim_low);
    assign dividend = {(sum_rise < 0) ? 17'(-sum_rise) : 17'(sum_rise), 8'd0};
    assign divisor  = (span < 0) ? 10'(-span) << 1 : 10'(span) << 1;
    assign negative = (sum_rise < 0) != (span < 0);

    logic [4:0]         divide_count;
    logic [24:0]        quotient;
    logic [8:0]         partial;
    logic [9:0]         partial_next;
    logic               subtract;
    logic signed [26:0] slope;        // LSB per degree, 8 fraction bits
    logic [3:0]         fill_index;
    logic signed [9:0]  fill_offset;
    logic signed [37:0] fill_rise;
    logic signed [37:0] fill_value;

    assign partial_next = {partial, quotient[24]};
    assign subtract     = partial_next >= divisor;
    assign fill_offset  = 10'sd20 * $signed({6'd0, fill_index}) - 10'sd40 - 10'(trim_low);
    assign fill_rise    = 38'(slope) * 38'(fill_offset);
    logic signed [17:0] fill_stair;

    assign fill_value   = 38'(sum_low >>> 1) + (fill_rise >>> 8) + 38'(fill_stair);

    // TAIL CODES OF THE FILL
    // The trims' line holds the codes at the tail code the search chose at T1 and T2, so each entry takes the
    // tail code interpolated between those two, rounded, and the end code beyond them. Without tail trims every
    // entry takes the present code.
    function automatic logic [3:0] tail_between(input logic [3:0] first, input logic [3:0] last,
                                                input logic signed [9:0] offset, input logic signed [9:0] width);
        logic signed [9:0]  place;
        logic [9:0]         span_size;
        logic [3:0]         rise_size;
        logic [14:0]        product;
        logic [3:0]         count;
        if (width == '0) return first;
        place     = (width > 0) ? offset : -offset;
        span_size = (width > 0) ? 10'(width) : 10'(-width);
        if (place <= 0) return first;
        if (place >= $signed(span_size)) return last;
        rise_size = (last >= first) ? last - first : first - last;
        product   = 15'(rise_size) * 15'(place);
        count     = '0;
        for (int step = 1; step < 16; step++)
            if ({product, 1'b0} >= 16'(2 * step - 1) * 16'(span_size)) count = 4'(step);
        return (last >= first) ? first + count : first - count;
    endfunction

    logic [3:0] fill_tail;

    assign fill_tail  = tail_trims_written ? tail_between(tail_low, tail_high, fill_offset, span) : tail;
    assign fill_stair = tail_trims_written ? stair(tail_step, fill_tail, tail_low) : '0;

    // LEARNING
    // A lock refreshes the entries around its temperature. The first lock
    // after a search, or one more than two fine ranges off the table, means
    // the reference or the codes moved, so the whole table moves with it and
    // keeps its shape.
    logic               level_pending;
    logic               learn_pending;
    logic signed [17:0] learn_position;
    logic signed [7:0]  learn_temperature;
    logic [3:0]         learn_tail;
    logic signed [17:0] learn_error;
    logic               learn_whole;

    assign point_temperature = learn_pending ? learn_temperature : temperature;
    assign learn_error       = learn_position - point_value;
    assign learn_whole       = level_pending || (learn_error > LearnLimit) || (learn_error < -LearnLimit);

    typedef enum logic [1:0] {IDLE, DIVIDE, FILL, REFRESH} phase_t;
    phase_t phase;

    assign busy = learn_pending || phase != IDLE;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int k = 0; k < Entries; k++) begin
                entries[k]     <= '0;
                entry_tails[k] <= '0;
            end
            entry_learned <= '0;
            table_ready       <= 1'b0;
            sleep_temperature <= '0;
            sleep_known       <= 1'b0;
            learn_pending     <= 1'b0;
            level_pending     <= 1'b1;
            learn_position    <= '0;
            learn_temperature <= '0;
            learn_tail        <= '0;
            phase             <= IDLE;
            divide_count      <= '0;
            quotient          <= '0;
            partial           <= '0;
            slope             <= '0;
            fill_index        <= '0;
        end else begin
            if (sleep) begin
                sleep_temperature <= temperature;
                sleep_known       <= temperature_written;
            end
            if (relevel) level_pending <= 1'b1;

            case (phase)
                IDLE: begin
                    if (learn && temperature_written) begin
                        learn_pending     <= 1'b1;
                        learn_position    <= position(coarse, fine, step_b0, step_b1, step_cell);
                        learn_temperature <= temperature;
                        learn_tail        <= tail;
                        if (table_ready) begin
                            phase <= REFRESH;
                        end else begin
                            phase        <= DIVIDE;
                            quotient     <= dividend;
                            partial      <= '0;
                            divide_count <= 5'd25;
                        end
                    end
                end

                DIVIDE: begin
                    if (divisor == '0) begin
                        slope      <= '0;
                        fill_index <= '0;
                        phase      <= FILL;
                    end else if (divide_count != '0) begin
                        divide_count <= divide_count - 5'd1;
                        partial      <= 9'(subtract ? partial_next - divisor : partial_next);
                        quotient     <= {quotient[23:0], subtract};
                    end else begin
                        slope      <= negative ? -$signed({2'b00, quotient}) : $signed({2'b00, quotient});
                        fill_index <= '0;
                        phase      <= FILL;
                    end
                end

                FILL: begin
                    entries[fill_index] <= (fill_value > 38'(EntryLimit)) ? EntryLimit
                                         : (fill_value < -38'(EntryLimit)) ? -EntryLimit : 18'(fill_value);
                    entry_tails[fill_index]   <= fill_tail;
                    entry_learned[fill_index] <= 1'b0;
                    if (fill_index == 4'(Entries - 1)) begin
                        table_ready <= 1'b1;
                        phase       <= REFRESH;
                    end else begin
                        fill_index <= fill_index + 4'd1;
                    end
                end

                default: begin
                    for (int k = 0; k < Entries; k++) begin
                        if (learn_whole
                            || 4'(k) == point_segment
                            || (4'(k) == point_segment + 4'd1 && point_remainder != '0))
                            entries[k] <= entries[k] + learn_error;
                        if (4'(k) == point_segment || (4'(k) == point_segment + 4'd1 && point_remainder != '0)) begin
                            entry_tails[k]   <= learn_tail;
                            entry_learned[k] <= 1'b1;
                        end
                    end
                    learn_pending <= 1'b0;
                    level_pending <= relevel;
                    phase         <= IDLE;
                end
            endcase
        end
    end

endmodule
