// Control and trim registers on spi_sclk, their copy in the logic, and the status words.
module register_file (
    // SPI SIDE
    input  logic               sclk,
    input  logic               spi_rst_n,
    input  logic               csn,
    input  logic [6:0]         address,
    input  logic               write,
    input  logic [15:0]        write_data,
    output logic [15:0]        read_data,

    // LOGIC SIDE
    input  logic               clk,
    input  logic               rst_n,

    // STATUS
    input  logic [3:0]         state,
    input  logic               lock,
    input  logic               error,
    input  logic [2:0]         error_cause,
    input  logic               codes_valid,
    input  logic [5:0]         coarse,
    input  logic [7:0]         fine,
    input  logic [7:0]         learned_step,
    input  logic [7:0]         step_b1,
    input  logic [7:0]         step_cell,
    input  logic [3:0]         tail,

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
    output logic [3:0]         tail_low,        // tail code chosen at T1
    output logic [3:0]         tail_high,       // and at T2
    output logic               tail_trims_written,
    output logic [7:0]         tail_step,       // fine LSB a tail code

    // WAKE
    output logic               temperature_written
);

    localparam int SettingBits = 151;
    localparam int StatusBits  = 52;

    localparam logic [13:0] BandBottom = {6'd63, 8'd0};
    localparam logic [13:0] BandTop    = {6'd0, 8'd255};

    localparam logic [SettingBits-1:0] Defaults = {
        2'd2, 1'b0, 10'd512, 10'd32, 10'd1, 8'd77, 4'd4, 8'sd25, -8'sd40, 8'sd125,
        BandBottom, BandTop, BandBottom, BandTop, 8'd16, 1'b0, 4'd4, 4'd4, 1'b0, 8'd72
    };

    // REGISTERS ON SCLK
    logic               window_enable_spi;
    logic [1:0]         window_select_spi;
    logic [9:0]         step_acq_spi;
    logic [9:0]         step_middle_spi;
    logic [9:0]         step_low_spi;
    logic [7:0]         nominal_step_spi;
    logic [3:0]         tail_start_spi;
    logic signed [7:0]  temperature_spi;
    logic signed [7:0]  trim_low_spi;
    logic signed [7:0]  trim_high_spi;
    logic [13:0]        slow_low_spi;
    logic [13:0]        fast_low_spi;
    logic [13:0]        slow_high_spi;
    logic [13:0]        fast_high_spi;
    logic [7:0]         margin_spi;
    logic               temperature_written_spi;   // no prediction until the radio writes a temperature
    logic [3:0]         tail_low_spi;
    logic [3:0]         tail_high_spi;
    logic               tail_trims_written_spi;
    logic [7:0]         tail_step_spi;
    logic               written;          // differs from written_seen until the logic has copied
    logic               written_seen;
    logic               unused_bits;

    assign unused_bits = ^write_data[15:14];

    always_ff @(posedge sclk or negedge spi_rst_n) begin
        if (!spi_rst_n) begin
            {window_select_spi, window_enable_spi, step_acq_spi, step_middle_spi, step_low_spi,
             nominal_step_spi, tail_start_spi, temperature_spi, trim_low_spi, trim_high_spi,
             slow_low_spi, fast_low_spi, slow_high_spi, fast_high_spi, margin_spi,
             temperature_written_spi, tail_low_spi, tail_high_spi, tail_trims_written_spi,
             tail_step_spi} <= Defaults;
            written <= 1'b0;
        end else if (write) begin
            written <= !written_seen;
            case (address)
                7'h03: {window_select_spi, window_enable_spi} <= write_data[2:0];
                7'h04: step_acq_spi     <= write_data[9:0];
                7'h05: step_middle_spi  <= write_data[9:0];
                7'h06: step_low_spi     <= write_data[9:0];
                7'h07: nominal_step_spi <= write_data[7:0];
                7'h08: tail_start_spi   <= write_data[3:0];
                7'h09: begin
                    temperature_spi         <= write_data[7:0];
                    temperature_written_spi <= 1'b1;
                end
                7'h0A: trim_low_spi     <= write_data[7:0];
                7'h0B: trim_high_spi    <= write_data[7:0];
                7'h0C: slow_low_spi     <= write_data[13:0];
                7'h0D: fast_low_spi     <= write_data[13:0];
                7'h0E: slow_high_spi    <= write_data[13:0];
                7'h0F: fast_high_spi    <= write_data[13:0];
                7'h10: margin_spi       <= write_data[7:0];
                7'h13: begin
                    {tail_high_spi, tail_low_spi} <= write_data[7:0];
                    tail_trims_written_spi        <= 1'b1;
                end
                7'h14: tail_step_spi <= write_data[7:0];
                default: ;
            endcase
        end
    end

    // COPY IN THE LOGIC
    // A write sets written apart from written_seen on the same sclk edge as its register,
    // and the logic copies the whole set once that has passed the synchroniser, at least
    // two logic cycles after the edge. Several writes while the clock is stopped give one
    // copy on wake, where a toggle would cancel in pairs. written_seen is read on sclk
    // only at the end of a write frame, long after its last change.
    logic written_synced;
    logic load;
    logic copy_clk;

    synchroniser written_sync (
        .clk   (clk),
        .rst_n (rst_n),
        .in    (written),
        .out   (written_synced)
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) written_seen <= 1'b0;
        else        written_seen <= written_synced;
    end

    assign load = (written_synced != written_seen);

    clock_gate copy_gate (
        .clk   (clk),
        .rst_n (rst_n),
        .run   (load),
        .gated (copy_clk)
    );

    always_ff @(posedge copy_clk or negedge rst_n) begin
        if (!rst_n) begin
            {window_select, window_enable, step_acq, step_middle, step_low, nominal_step,
             tail_start, temperature, trim_low, trim_high, slow_low, fast_low, slow_high,
             fast_high, margin, temperature_written, tail_low, tail_high, tail_trims_written,
             tail_step} <= Defaults;
        end else begin
            {window_select, window_enable, step_acq, step_middle, step_low, nominal_step,
             tail_start, temperature, trim_low, trim_high, slow_low, fast_low, slow_high,
             fast_high, margin, temperature_written, tail_low, tail_high, tail_trims_written,
             tail_step}
                <= {window_select_spi, window_enable_spi, step_acq_spi, step_middle_spi,
                    step_low_spi, nominal_step_spi, tail_start_spi, temperature_spi,
                    trim_low_spi, trim_high_spi, slow_low_spi, fast_low_spi, slow_high_spi,
                    fast_high_spi, margin_spi, temperature_written_spi, tail_low_spi, tail_high_spi,
                    tail_trims_written_spi, tail_step_spi};
        end
    end

    // STATUS SNAPSHOT
    // The snapshot follows the logic while csn is high and holds from two cycles after
    // csn falls, so the reply loaded at the end of the address is one consistent sample.
    // A stopped clock holds it too, so a read in standby returns the state at sleep.
    logic                  csn_synced;
    logic [StatusBits-1:0] status;

    synchroniser csn_sync (
        .clk   (clk),
        .rst_n (rst_n),
        .in    (csn),
        .out   (csn_synced)
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)          status <= '0;
        else if (csn_synced) status <= {tail, error_cause, codes_valid, error, lock, state, coarse, fine, learned_step, step_b1,
                                        step_cell};
    end

    // READS
    logic [3:0]  tail_held;
    logic [2:0]  error_cause_held;
    logic        codes_valid_held;
    logic        error_held;
    logic        lock_held;
    logic [3:0]  state_held;
    logic [5:0]  coarse_held;
    logic [7:0]  fine_held;
    logic [7:0]  learned_step_held;
    logic [7:0]  step_b1_held;
    logic [7:0]  step_cell_held;

    assign {tail_held, error_cause_held, codes_valid_held, error_held, lock_held, state_held, coarse_held, fine_held,
            learned_step_held, step_b1_held, step_cell_held} = status;

    always_comb begin
        case (address)
            7'h00:   read_data = {2'd0, tail_held, error_cause_held, codes_valid_held, error_held, lock_held, state_held};
            7'h01:   read_data = {2'd0, coarse_held, fine_held};
            7'h02:   read_data = {8'd0, learned_step_held};
            7'h03:   read_data = {13'd0, window_select_spi, window_enable_spi};
            7'h04:   read_data = {6'd0, step_acq_spi};
            7'h05:   read_data = {6'd0, step_middle_spi};
            7'h06:   read_data = {6'd0, step_low_spi};
            7'h07:   read_data = {8'd0, nominal_step_spi};
            7'h08:   read_data = {12'd0, tail_start_spi};
            7'h09:   read_data = 16'(temperature_spi);
            7'h0A:   read_data = 16'(trim_low_spi);
            7'h0B:   read_data = 16'(trim_high_spi);
            7'h0C:   read_data = {2'd0, slow_low_spi};
            7'h0D:   read_data = {2'd0, fast_low_spi};
            7'h0E:   read_data = {2'd0, slow_high_spi};
            7'h0F:   read_data = {2'd0, fast_high_spi};
            7'h10:   read_data = {8'd0, margin_spi};
            7'h12:   read_data = {step_cell_held, step_b1_held};
            7'h13:   read_data = {8'd0, tail_high_spi, tail_low_spi};
            7'h14:   read_data = {8'd0, tail_step_spi};
            default: read_data = '0;
        endcase
    end

endmodule
