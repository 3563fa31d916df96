// Two-flop synchroniser for asynchronous level inputs.
module synchroniser #(
    parameter int Width = 1
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [Width-1:0] in,
    output logic [Width-1:0] out
);

    logic [Width-1:0] first;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            first <= '0;
            out   <= '0;
        end else begin
            first <= in;
            out   <= first;
        end
    end

endmodule
