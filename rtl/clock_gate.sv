// Stops a clock low while run is deasserted.
module clock_gate (
    input  logic clk,
    input  logic rst_n,
    input  logic run,
    output logic gated
);

    logic run_low;

    // The enable is taken on the falling edge, so it only changes while clk is
    // low and the AND gate cannot clip a high phase. No latch is needed.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) run_low <= 1'b1;
        else        run_low <= run;
    end

    assign gated = clk & run_low;

endmodule
