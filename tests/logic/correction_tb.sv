// ==============================================================================
// correction_tb.sv    Self-checking testbench of the correction logic
// ==============================================================================
`timescale 1ns/1ps

module correction_tb;

    localparam int    PERIOD     = 100;
    localparam int    WARMUP     = 20;
    localparam int    EDGE_COUNT = 44;
    localparam int    RANDOM_END = 1500;
    localparam int    TOTAL      = 3000;
    localparam int    LATENCY    = 5;
    localparam int    SEED       = 20251;

    // Sub-ADC offsets stay inside the redundancy range of a quarter reference
    localparam real   OFFSET_MAX = 0.24;

    logic       clk = 1'b1;
    logic       rst_n = 1'b1;
    logic [7:0] dout;
    logic       dvalid;

    logic d1h, d1l, d2h, d2l, d3h, d3l, d4h, d4l, d5h, d5l, d6h, d6l;
    logic th2, th1, th0;

    int   expected [0:TOTAL-1];
    int   total    = TOTAL;
    int   failures = 0;
    int   checks   = 0;
    int   first    = -1;
    int   seed     = SEED;

    latch_source #(.DEPTH(TOTAL), .GLITCH(1'b1)) source (
        .clk(clk),
        .d1h(d1h), .d1l(d1l), .d2h(d2h), .d2l(d2l), .d3h(d3h), .d3l(d3l),
        .d4h(d4h), .d4l(d4l), .d5h(d5h), .d5l(d5l), .d6h(d6h), .d6l(d6l),
        .th2(th2), .th1(th1), .th0(th0)
    );

    correction dut (
        .clk(clk), .rst_n(rst_n),
        .d1h(d1h), .d1l(d1l), .d2h(d2h), .d2l(d2l), .d3h(d3h), .d3l(d3l),
        .d4h(d4h), .d4l(d4l), .d5h(d5h), .d5l(d5l), .d6h(d6h), .d6l(d6l),
        .th2(th2), .th1(th1), .th0(th0),
        .dout(dout), .dvalid(dvalid)
    );

    // ------------------------------------------------------------------------
    // Conversions
    // ------------------------------------------------------------------------
    int digit [1:6];
    int flash;
    int loaded = 0;

    // Expected code from the decisions in digit and flash
    task automatic add_conversion();
        int sum = flash;
        for (int k = 1; k <= 6; k++)
            sum += (digit[k] + 1) * (1 << (7 - k));
        source.load(loaded, digit[1], digit[2], digit[3], digit[4], digit[5], digit[6], flash);
        expected[loaded] = sum;
        loaded++;
    endtask

    // Ideal 1.5-bit stages with offset comparators and an ideal flash, in
    // units of VREFP - VREFN (full scale -1 to +1, stage thresholds +-1/4,
    // flash thresholds 0 and +-1/2). The input is a multiple of 2^-20, so the
    // residues are exact, and the corrected code must equal
    // 128 + floor(128 vin) whatever the offsets.
    real offset_high [1:6];
    real offset_low  [1:6];

    task automatic add_ideal_conversion(input real vin);
        real residue;
        int  direct;

        residue = vin;
        for (int k = 1; k <= 6; k++) begin
            if (residue > 0.25 + offset_high[k])
                digit[k] = 1;
            else if (residue < -0.25 + offset_low[k])
                digit[k] = -1;
            else
                digit[k] = 0;
            residue = 2.0 * residue - digit[k];
        end
        flash = (residue > 0.5) + (residue > 0.0) + (residue > -0.5);
        direct = 128 + int'($floor(128.0 * vin));
        if (expected_direct_differs(direct)) begin
            $display("reference disagrees: vin %f direct %0d", vin, direct);
            failures++;
        end
        add_conversion();
    endtask

    function automatic bit expected_direct_differs(input int direct);
        int sum = flash;
        for (int k = 1; k <= 6; k++)
            sum += (digit[k] + 1) * (1 << (7 - k));
        return sum != direct;
    endfunction

    // One line a conversion: index, input, six digits, flash count, the
    // model's own code and the model's DOUT, as the model writes them. Lines
    // that start with # are comments, and the last one gives the count.
    task automatic load_model(input string path);
        string line;
        int    file, found, index, own, model_dout, flash, count;
        int    digit [1:6];
        real   vin;

        count = -1;
        total = 0;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);
        while ($fgets(line, file)) begin
            if (line.substr(0, 0) == "#") begin
                if ($sscanf(line, "# conversions %d", found) == 1)
                    count = found;
                continue;
            end
            found = $sscanf(line, "%d %f %d %d %d %d %d %d %d %d %d", index, vin,
                            digit[1], digit[2], digit[3], digit[4], digit[5], digit[6],
                            flash, own, model_dout);
            if (found != 11 || index != total || total >= TOTAL)
                $fatal(1, "%s: line %0d is not a conversion", path, total + 1);
            for (int k = 1; k <= 6; k++)
                if (digit[k] < -1 || digit[k] > 1)
                    $fatal(1, "%s: conversion %0d has digit %0d", path, index, digit[k]);
            if (flash < 0 || flash > 3 || own < 0 || own > 255)
                $fatal(1, "%s: conversion %0d has flash %0d code %0d", path, index, flash, own);
            source.load(index, digit[1], digit[2], digit[3], digit[4], digit[5], digit[6], flash);
            expected[index] = own;
            total++;
        end
        $fclose(file);
        if (count != total)
            $fatal(1, "%s holds %0d conversions of %0d", path, total, count);
        if (total <= WARMUP + LATENCY)
            $fatal(1, "%s holds %0d conversions, too few", path, total);
    endtask

    initial begin : fill
        string path;

        // A record of the real-number model, or the patterns below
        if ($value$plusargs("decisions=%s", path)) begin
            load_model(path);
            disable fill;
        end

        // Conversions before dvalid rises, not checked
        while (loaded < WARMUP) begin
            for (int k = 1; k <= 6; k++)
                digit[k] = int'($urandom(seed) % 3) - 1;
            flash = $urandom(seed) % 4;
            add_conversion();
        end

        // Extremes and mid scale
        for (int k = 1; k <= 6; k++) digit[k] = -1;
        flash = 0;
        add_conversion();
        for (int k = 1; k <= 6; k++) digit[k] = 1;
        flash = 3;
        add_conversion();
        for (flash = 0; flash <= 3; flash++) begin
            for (int k = 1; k <= 6; k++) digit[k] = 0;
            add_conversion();
        end

        // Each stage alone against all others
        for (int stage = 1; stage <= 6; stage++)
            for (int sign = -1; sign <= 1; sign += 2) begin
                for (int k = 1; k <= 6; k++)
                    digit[k] = (k == stage) ? sign : -sign;
                flash = sign > 0 ? 0 : 3;
                add_conversion();
            end

        // Alternating signs
        while (loaded < EDGE_COUNT) begin
            for (int k = 1; k <= 6; k++)
                digit[k] = (k + loaded) % 2 ? 1 : -1;
            flash = loaded % 4;
            add_conversion();
        end

        // Random decision patterns
        while (loaded < RANDOM_END) begin
            for (int k = 1; k <= 6; k++)
                digit[k] = int'($urandom(seed) % 3) - 1;
            flash = $urandom(seed) % 4;
            add_conversion();
        end

        // Ideal pipeline over the full scale, offsets drawn once
        for (int k = 1; k <= 6; k++) begin
            offset_high[k] = OFFSET_MAX * (int'($urandom(seed) % 2001) - 1000) / 1000.0;
            offset_low[k]  = OFFSET_MAX * (int'($urandom(seed) % 2001) - 1000) / 1000.0;
        end
        while (loaded < TOTAL)
            add_ideal_conversion((int'($urandom(seed) % (1 << 21)) - (1 << 20)) / real'(1 << 20));
    end

    // ------------------------------------------------------------------------
    // Clock with 45, 50 or 55 % duty, drawn each cycle
    // ------------------------------------------------------------------------
    initial begin : clock
        int high;

        #1     rst_n = 1'b0;
        #48.7  rst_n = 1'b1;
        #0.3;
        forever begin
            clk = 1'b0;
            high = 45 + 5 * ($urandom(seed) % 3);
            #(PERIOD - high);
            clk = 1'b1;
            #(high);
        end
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    // After the rising edge of cycle k, dout must hold conversion k + 1 -
    // LATENCY, and it must still hold it at the next falling edge.
    task automatic check(input int n, input string where);
        if (n < 0 || n >= total || dvalid !== 1'b1)
            return;
        checks++;
        if (first < 0)
            first = n;
        if (dout !== expected[n]) begin
            failures++;
            if (failures <= 20)
                $display("mismatch at %0t ns (%s): conversion %0d dout %0d expected %0d",
                         $time, where, n, dout, expected[n]);
        end
    endtask

    always @(posedge clk) begin
        #1;
        check(source.sampled + 1 - LATENCY, "after rising edge");
    end

    always @(negedge clk)
        check(source.sampled - LATENCY, "falling edge");

    initial begin
        #2;
        wait (source.sampled == total + LATENCY + 1);
        // Every conversion after the warm-up must have been checked twice
        if (first < 0 || first > WARMUP || checks < 2 * (total - WARMUP)) begin
            $display("%0d checks from conversion %0d, too few", checks, first);
            failures++;
        end
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
