// ==============================================================================
// subadc.sv    Two offset comparators of a 1.5-bit stage
// ==============================================================================
`timescale 1ns/1ps

module subadc #(
    parameter real DECIDE = 0.5             // ns after the sampling edge
) (
    input  logic sample,
    input  real  vin,
    input  real  vref,
    input  real  offset_high,
    input  real  offset_low,
    output int   digit
);

    real level;

    initial digit = 0;

    // The input is taken on the sampling edge and the latch settles later
    always @(posedge sample) begin
        level = vin;
        #(DECIDE);
        if (level > vref / 4.0 + offset_high)
            digit = 1;
        else if (level < -vref / 4.0 + offset_low)
            digit = -1;
        else
            digit = 0;
    end

endmodule
