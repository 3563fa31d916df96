// Keeps the last two bang-bang decisions in the reference domain.
module decision_deserialiser (
    input  logic ref_clk,
    input  logic rst_n,
    input  logic up,
    output logic decision_early,   // the one before
    output logic decision_late     // most recent decision
);

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            decision_late  <= 1'b0;
            decision_early <= 1'b0;
        end else begin
            decision_late  <= up;
            decision_early <= decision_late;
        end
    end

endmodule
