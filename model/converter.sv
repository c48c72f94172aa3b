// ==============================================================================
// converter.sv    Six stages, flash and the correction logic
// ==============================================================================
`timescale 1ns/1ps

module converter (
    input  logic       clk,
    input  logic       rst_n,
    input  real        vin,
    input  int         vin_conversion,      // index carried with the sample
    input  logic [4:0] trim,                // static, read by configure
    input  logic [1:0] test,
    output logic [7:0] dout,
    output logic       dvalid
);

    localparam int STAGES = 6;

    parameters params ();

    // ------------------------------------------------------------------------
    // Values of each stage
    // ------------------------------------------------------------------------
    real vref;
    real amplify;
    real cs          [1:STAGES];
    real cf          [1:STAGES];
    real cp          [1:STAGES];
    real a0          [1:STAGES];
    real tau         [1:STAGES];
    real slew        [1:STAGES];
    real noise       [1:STAGES];
    real offset_high [1:STAGES];
    real offset_low  [1:STAGES];
    int  seed        [1:STAGES];
    real flash_offset_high;
    real flash_offset_middle;
    real flash_offset_low;
    bit         configured = 1'b0;
    logic [4:0] configured_trim;

    task automatic configure(input string path, input int rate, input int base_seed);
        params.load(path);
        if (rate != 10 && rate != 20)
            $fatal(1, "converter: rate %0d MS/s, expected 10 or 20", rate);
        if (^trim === 1'bx)
            $fatal(1, "converter: trim word unknown");

        vref    = params.get("vref");
        amplify = params.get((rate == 20) ? "amplify_20m" : "amplify");
        for (int k = 1; k <= STAGES; k++) begin
            cs[k]          = params.get($sformatf("s%0d_cs", k));
            cf[k]          = params.get($sformatf("s%0d_cf", k));
            cp[k]          = params.get($sformatf("s%0d_cp", k));
            a0[k]          = params.get($sformatf("s%0d_a0", k));
            tau[k]         = params.get($sformatf("s%0d_tau", k));
            slew[k]        = params.get($sformatf("s%0d_slew", k));
            noise[k]       = params.get($sformatf("s%0d_noise", k));
            offset_high[k] = params.get($sformatf("sub%0d_offset_high", k));
            offset_low[k]  = params.get($sformatf("sub%0d_offset_low", k));
            seed[k]        = base_seed * 7 + k;     // a noise stream a stage
        end
        flash_offset_high   = params.get("flash_offset_high");
        flash_offset_middle = params.get("flash_offset_middle");
        flash_offset_low    = params.get("flash_offset_low");

        // Stage 1's Cs is s1_cs plus the bank bits set in the trim word
        for (int b = 0; b < 5; b++)
            if (trim[b])
                cs[1] += params.get($sformatf("s1_bit%0d", b));
        configured_trim = trim;

        check_positive("vref", vref);
        check_positive("period", params.get("period"));
        check_positive("amplify", amplify);
        for (int k = 1; k <= STAGES; k++) begin
            check_positive($sformatf("s%0d_cs", k), cs[k]);
            check_positive($sformatf("s%0d_cf", k), cf[k]);
            check_positive($sformatf("s%0d_a0", k), a0[k]);
            check_positive($sformatf("s%0d_tau", k), tau[k]);
            check_positive($sformatf("s%0d_slew", k), slew[k]);
            if (cp[k] < 0.0 || noise[k] < 0.0)
                $fatal(1, "converter: stage %0d has a negative cp or noise", k);
        end
        configured = 1'b1;
    endtask

    function automatic void check_positive(input string key, input real value);
        if (!(value > 0.0))
            $fatal(1, "converter: %s = %g must be positive", key, value);
    endfunction

    always @(trim)
        if (configured && trim !== configured_trim)
            $fatal(1, "converter: the trim word changed after configure");

    // ------------------------------------------------------------------------
    // Pipeline
    // ------------------------------------------------------------------------
    // Odd stages and the flash sample on the CLK falling edge, even stages on
    // the rising edge. Conversion n is sampled at the falling edge t_n, stage
    // k decides about (k - 1) T / 2 later, the flash at t_n + 3 T, and each
    // pair holds until the stage samples again, half a cycle past the edge
    // where correction.sv takes it.
    genvar k;

    for (k = 1; k <= STAGES; k = k + 1) begin : stages
        real  level;
        int   conversion_in;
        real  residue;
        int   digit;
        logic dh;
        logic dl;
        int   conversion;

        if (k == 1) begin : first
            assign level         = vin;
            assign conversion_in = vin_conversion;
        end else begin : later
            assign level         = stages[k-1].residue;
            assign conversion_in = stages[k-1].conversion;
        end

        stage #(.INDEX(k)) unit (
            .sample        ((k % 2 == 1) ? ~clk : clk),
            .vin           (level),
            .conversion_in (conversion_in),
            .test          ((k == 1) ? test : 2'b00),
            .seed          (seed[k]),
            .vref          (vref),
            .amplify       (amplify),
            .cs            (cs[k]),
            .cf            (cf[k]),
            .cp            (cp[k]),
            .a0            (a0[k]),
            .tau           (tau[k]),
            .slew          (slew[k]),
            .noise         (noise[k]),
            .offset_high   (offset_high[k]),
            .offset_low    (offset_low[k]),
            .residue       (residue),
            .digit         (digit),
            .dh            (dh),
            .dl            (dl),
            .conversion    (conversion)
        );
    end

    logic th2, th1, th0;
    int   flash_count;
    int   flash_conversion;

    flash last (
        .sample        (~clk),
        .vin           (stages[STAGES].residue),
        .conversion_in (stages[STAGES].conversion),
        .vref          (vref),
        .offset_high   (flash_offset_high),
        .offset_middle (flash_offset_middle),
        .offset_low    (flash_offset_low),
        .th2           (th2),
        .th1           (th1),
        .th0           (th0),
        .count         (flash_count),
        .conversion    (flash_conversion)
    );

    // ------------------------------------------------------------------------
    // Correction logic of the design
    // ------------------------------------------------------------------------
    correction logic_core (
        .clk(clk), .rst_n(rst_n),
        .d1h(stages[1].dh), .d1l(stages[1].dl),
        .d2h(stages[2].dh), .d2l(stages[2].dl),
        .d3h(stages[3].dh), .d3l(stages[3].dl),
        .d4h(stages[4].dh), .d4l(stages[4].dl),
        .d5h(stages[5].dh), .d5l(stages[5].dl),
        .d6h(stages[6].dh), .d6l(stages[6].dl),
        .th2(th2), .th1(th1), .th0(th0),
        .dout(dout), .dvalid(dvalid)
    );

endmodule
