// ==============================================================================
// stage.sv    One 1.5-bit flip-around MDAC stage
// ==============================================================================
`timescale 1ns/1ps

module stage #(
    parameter int  INDEX   = 1,
    parameter real DECIDE  = 0.5,           // ns, comparators latched
    parameter real CONNECT = 1.0            // ns, DAC connected, amplify starts
) (
    input  logic       sample,
    input  real        vin,
    input  int         conversion_in,
    input  logic [1:0] test,                // stage 1 only, 00 elsewhere
    input  int         seed,
    input  real        vref,
    input  real        amplify,             // s
    input  real        cs,
    input  real        cf,
    input  real        cp,
    input  real        a0,
    input  real        tau,
    input  real        slew,
    input  real        noise,
    input  real        offset_high,
    input  real        offset_low,
    output real        residue,
    output int         digit,
    output logic       dh,
    output logic       dl,
    output int         conversion
);

    int decision;

    subadc #(.DECIDE(DECIDE)) comparators (
        .sample(sample), .vin(vin), .vref(vref),
        .offset_high(offset_high), .offset_low(offset_low),
        .digit(decision)
    );

    initial begin
        residue    = 0.0;
        digit      = 0;
        {dh, dl}   = 2'b00;
        conversion = -1 << 30;
    end

    // ------------------------------------------------------------------------
    // Noise
    // ------------------------------------------------------------------------
    // The sigma is an estimate from .noise (kT/C of the sampling plus the
    // OTA's), because ngspice devices are silent in transient. The stream
    // starts from the seed on the first sample.
    int  state;
    bit  seeded = 1'b0;

    function automatic real normal();
        if (!seeded) begin
            state  = seed;
            seeded = 1'b1;
        end
        // An integer normal of sigma 1e6, so the step is a millionth of sigma
        return $dist_normal(state, 0, 1_000_000) / 1.0e6;
    endfunction

    // ------------------------------------------------------------------------
    // Settling
    // ------------------------------------------------------------------------
    // From 0 V, slewing while the distance to the target exceeds slew * tau,
    // then decaying with tau, for the amplify time
    function automatic real settled(input real target);
        real distance = (target < 0.0) ? -target : target;
        real sign     = (target < 0.0) ? -1.0 : 1.0;
        real slewing;

        if (distance <= slew * tau)
            return target * (1.0 - $exp(-amplify / tau));

        slewing = (distance - slew * tau) / slew;
        if (amplify <= slewing)
            return sign * slew * amplify;
        return target - sign * slew * tau * $exp(-(amplify - slewing) / tau);
    endfunction

    // ------------------------------------------------------------------------
    // Sample, decide, amplify
    // ------------------------------------------------------------------------
    // The residue output holds the value reached at the end of the amplify
    // phase from the moment the DAC connects, and the next stage takes it on
    // the opposite clock edge.
    real beta;
    real kloop;
    real e;

    // Feedback factor, loop gain and capacitor error, from the parameters
    always @(cs, cf, cp, a0) begin
        beta  = cf / (cf + cs + cp);
        kloop = 1.0 / (1.0 + 1.0 / (beta * a0));
        e     = cs / cf - 1.0;
    end

    real sampled;
    real target;
    int  tag;
    int  d;

    always @(posedge sample) begin
        sampled = vin + noise * normal();
        tag     = conversion_in;
        #(CONNECT);

        // Test mode forces stage 1's decoder: 01 gives -1, 10 gives 0, 11 gives +1
        if (INDEX == 1 && test != 2'b00)
            d = int'(test) - 2;
        else
            d = decision;

        target = (2.0 + e) * kloop * sampled - (1.0 + e) * kloop * d * vref;

        residue    = settled(target);
        digit      = d;
        dh         = d > 0;
        dl         = d < 0;
        conversion = tag;
    end

endmodule
