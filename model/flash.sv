// ==============================================================================
// flash.sv    Two-bit flash on the last residue
// ==============================================================================
`timescale 1ns/1ps

module flash #(
    parameter real DECIDE = 0.5             // ns after the sampling edge
) (
    input  logic sample,
    input  real  vin,
    input  int   conversion_in,
    input  real  vref,
    input  real  offset_high,
    input  real  offset_middle,
    input  real  offset_low,
    output logic th2,
    output logic th1,
    output logic th0,
    output int   count,
    output int   conversion
);

    real level;
    int  tag;

    initial begin
        {th2, th1, th0} = 3'b000;
        count      = 0;
        conversion = -1 << 30;
    end

    always @(posedge sample) begin
        level = vin;
        tag   = conversion_in;
        #(DECIDE);
        th2        = level > vref / 2.0 + offset_high;
        th1        = level > offset_middle;
        th0        = level > -vref / 2.0 + offset_low;
        count      = th2 + th1 + th0;
        conversion = tag;
    end

endmodule
