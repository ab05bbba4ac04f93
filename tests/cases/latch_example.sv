// Incomplete assignments for the latch check
module latch_example (
    input  logic gate,
    input  logic data,
    output logic q
);

    always @* begin
        if (gate) q = data;
    end

endmodule

module comb_latch_example (
    input  logic gate,
    input  logic data,
    output logic q
);

    always_comb begin
        if (gate) q = data;
    end

endmodule
