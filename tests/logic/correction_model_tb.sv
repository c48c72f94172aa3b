// ==============================================================================
// correction_model_tb.sv    Correction logic driven by the model's decisions
// ==============================================================================
`timescale 1ns/1ps

module correction_model_tb;

    localparam int    PERIOD  = 100;
    localparam int    DEPTH   = 8192;
    localparam int    LATENCY = 5;
    localparam int    WARMUP  = 20;

    logic       clk = 1'b1;
    logic       rst_n = 1'b1;
    logic [7:0] dout;
    logic       dvalid;

    logic d1h, d1l, d2h, d2l, d3h, d3l, d4h, d4l, d5h, d5l, d6h, d6l;
    logic th2, th1, th0;

    int   expected [0:DEPTH-1];
    int   total    = 0;
    int   failures = 0;
    int   checks   = 0;
    int   first    = -1;

    latch_source #(.DEPTH(DEPTH), .GLITCH(1'b1)) source (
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
    // Decisions and codes of the model
    // ------------------------------------------------------------------------
    // One line a conversion: index, input, six digits, flash count, the
    // model's own code and the model's DOUT, as the model writes them. Lines
    // that start with # are comments, and the last one gives the count.
    initial begin : read
        string path, line;
        int    file, found, index, own, model_dout, flash, count;
        int    digit [1:6];
        real   vin;

        count = -1;
        if (!$value$plusargs("decisions=%s", path))
            $fatal(1, "no +decisions=FILE");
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
            if (found != 11 || index != total || total >= DEPTH)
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
    end

    // ------------------------------------------------------------------------
    // Clock, 50 % duty
    // ------------------------------------------------------------------------
    initial begin : clock
        #1     rst_n = 1'b0;
        #48.7  rst_n = 1'b1;
        #0.3;
        forever begin
            clk = 1'b0;
            #(PERIOD / 2);
            clk = 1'b1;
            #(PERIOD / 2);
        end
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    task automatic check(input int n, input string where);
        if (n < 0 || n >= total || dvalid !== 1'b1)
            return;
        checks++;
        if (first < 0)
            first = n;
        if (dout !== expected[n]) begin
            failures++;
            if (failures <= 20)
                $display("mismatch at %0t ns (%s): conversion %0d dout %0d model %0d",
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
        if (first < 0 || first > WARMUP || checks < 2 * (total - WARMUP)) begin
            $display("%0d checks from conversion %0d, too few", checks, first);
            failures++;
        end
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
