// Divides the reference clock by two on its falling edge.
module clock_div2 (
    input  logic clk,
    input  logic rst_n,
    output logic out
);

    // The falling edge is used so that every clk_logic rising edge sits half a
    // reference period away from the rising-edge data of the reference domain.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) out <= 1'b0;
        else        out <= ~out;
    end

endmodule
