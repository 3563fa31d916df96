// Splits the 6-bit coarse code into thermometer and binary bank lines.
module coarse_decoder (
    input  logic [5:0]  code,
    output logic [14:0] therm,   // weight 4 each
    output logic [1:0]  bin      // weights 2 and 1
);

    logic [3:0] thermometer_count;

    assign thermometer_count = code[5:2];

    for (genvar k = 0; k < 15; k++) begin : g_therm
        assign therm[k] = (4'(k) < thermometer_count);
    end

    assign bin = code[1:0];

endmodule
