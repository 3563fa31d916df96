// Control and trim registers behind the SPI port, with the read-only status words.
module register_file (
    input  logic               clk,
    input  logic               rst_n,
    input  logic [6:0]         address,
    input  logic               write,
    input  logic [15:0]        write_data,
    output logic [15:0]        read_data,

    // STATUS
    input  logic [3:0]         state,
    input  logic               lock,
    input  logic               error,
    input  logic               codes_valid,
    input  logic [5:0]         coarse,
    input  logic [7:0]         fine,
    input  logic [7:0]         learned_step,
    input  logic [7:0]         step_b1,
    input  logic [7:0]         step_cell,

    // CONTROL AND TRIMS
    output logic               window_enable,
    output logic [1:0]         window_select,   // count window 128 << select
    output logic [9:0]         step_acq,
    output logic [9:0]         step_middle,
    output logic [9:0]         step_low,
    output logic [7:0]         nominal_step,
    output logic [3:0]         tail_start,
    output logic signed [7:0]  temperature,
    output logic signed [7:0]  trim_low,
    output logic signed [7:0]  trim_high,
    output logic [13:0]        slow_low,
    output logic [13:0]        fast_low,
    output logic [13:0]        slow_high,
    output logic [13:0]        fast_high,
    output logic [7:0]         margin,

    // WAKE
    output logic               temperature_written,
    output logic [4:0]         divider_preset   // oscillator cycles
);

    localparam logic [13:0] BandBottom = {6'd63, 8'd0};
    localparam logic [13:0] BandTop    = {6'd0, 8'd255};

    logic unused_bits;

    assign unused_bits = ^write_data[15:14];

    // WRITES
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            window_enable <= 1'b0;
            window_select <= 2'd2;
            step_acq      <= 10'd512;
            step_middle   <= 10'd32;
            step_low      <= 10'd1;
            nominal_step  <= 8'd77;
            tail_start    <= 4'd4;
            temperature   <= 8'sd25;
            trim_low      <= -8'sd40;
            trim_high     <= 8'sd125;
            slow_low      <= BandBottom;
            fast_low      <= BandTop;
            slow_high     <= BandBottom;
            fast_high     <= BandTop;
            margin        <= 8'd16;
        end else if (write) begin
            case (address)
                7'h03: {window_select, window_enable} <= write_data[2:0];
                7'h04: step_acq     <= write_data[9:0];
                7'h05: step_middle  <= write_data[9:0];
                7'h06: step_low     <= write_data[9:0];
                7'h07: nominal_step <= write_data[7:0];
                7'h08: tail_start   <= write_data[3:0];
                7'h09: temperature  <= write_data[7:0];
                7'h0A: trim_low     <= write_data[7:0];
                7'h0B: trim_high    <= write_data[7:0];
                7'h0C: slow_low     <= write_data[13:0];
                7'h0D: fast_low     <= write_data[13:0];
                7'h0E: slow_high    <= write_data[13:0];
                7'h0F: fast_high    <= write_data[13:0];
                7'h10: margin       <= write_data[7:0];
                default: ;
            endcase
        end
    end

    // WAKE REGISTERS
    // Until the radio writes a temperature there is nothing to predict from.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            temperature_written <= 1'b0;
            divider_preset      <= 5'd2;
        end else if (write) begin
            if (address == 7'h09) temperature_written <= 1'b1;
            if (address == 7'h11) divider_preset      <= write_data[4:0];
        end
    end

    // READS
    always_comb begin
        case (address)
            7'h00:   read_data = {9'd0, codes_valid, error, lock, state};
            7'h01:   read_data = {2'd0, coarse, fine};
            7'h02:   read_data = {8'd0, learned_step};
            7'h03:   read_data = {13'd0, window_select, window_enable};
            7'h04:   read_data = {6'd0, step_acq};
            7'h05:   read_data = {6'd0, step_middle};
            7'h06:   read_data = {6'd0, step_low};
            7'h07:   read_data = {8'd0, nominal_step};
            7'h08:   read_data = {12'd0, tail_start};
            7'h09:   read_data = 16'(temperature);
            7'h0A:   read_data = 16'(trim_low);
            7'h0B:   read_data = 16'(trim_high);
            7'h0C:   read_data = {2'd0, slow_low};
            7'h0D:   read_data = {2'd0, fast_low};
            7'h0E:   read_data = {2'd0, slow_high};
            7'h0F:   read_data = {2'd0, fast_high};
            7'h10:   read_data = {8'd0, margin};
            7'h11:   read_data = {11'd0, divider_preset};
            7'h12:   read_data = {step_cell, step_b1};
            default: read_data = '0;
        endcase
    end

endmodule
