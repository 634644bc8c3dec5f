// Amplifier and comparator model

`timescale 1ns / 1ps

module amplifier_model #(
    parameter real POLARITY = 1.0
) (
    input  logic [5:0] trim,
    input  logic       hold,
    input  logic       strobe,
    input  real        null_code,
    input  real        offset,
    output logic       cmp
);

    real correction;

    // Subtract the half step while hold is high
    assign correction = real'(trim) - (hold ? 0.5 : 0.0);

    initial cmp = 1'b0;

    // Decide on the rising strobe and keep the result like the output latch
    always @(posedge strobe)
        cmp <= POLARITY * (null_code - correction) + offset > 0.0;

endmodule
