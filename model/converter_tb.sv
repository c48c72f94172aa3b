// ==============================================================================
// converter_tb.sv    Command bench of the real-number converter model
// ==============================================================================
`timescale 1ns/1ps

module converter_tb;

    localparam int STAGES  = 6;
    localparam int WARMUP  = 16;            // DVALID is high from the 17th edge
    localparam int LATENCY = 4;             // falling edges from sample to DOUT read
    localparam int UNSEEN  = -1 << 30;

    logic       clk    = 1'b1;
    logic       rst_n  = 1'b1;
    real        vin    = 0.0;
    int         vin_conversion = -WARMUP;
    logic [4:0] trim;
    logic [1:0] test;
    logic [7:0] dout;
    logic       dvalid;

    converter dut (
        .clk(clk), .rst_n(rst_n), .vin(vin), .vin_conversion(vin_conversion),
        .trim(trim), .test(test), .dout(dout), .dvalid(dvalid)
    );

    // ------------------------------------------------------------------------
    // Plusargs
    // ------------------------------------------------------------------------
    string params_path;
    string inputs_path;
    string output_path;
    int    trim_word;
    int    test_code;
    int    rate;
    int    seed;

    task automatic read_plusargs();
        if (!$value$plusargs("params=%s", params_path))
            $fatal(1, "converter_tb: no +params=");
        if (!$value$plusargs("inputs=%s", inputs_path))
            $fatal(1, "converter_tb: no +inputs=");
        if (!$value$plusargs("output=%s", output_path))
            $fatal(1, "converter_tb: no +output=");
        if (!$value$plusargs("trim=%d", trim_word) || trim_word < 0 || trim_word > 31)
            $fatal(1, "converter_tb: +trim= must be 0 to 31");
        if (!$value$plusargs("test=%d", test_code) || test_code < 0 || test_code > 3)
            $fatal(1, "converter_tb: +test= must be 0 to 3");
        if (!$value$plusargs("rate=%d", rate) || (rate != 10 && rate != 20))
            $fatal(1, "converter_tb: +rate= must be 10 or 20");
        if (!$value$plusargs("seed=%d", seed))
            $fatal(1, "converter_tb: no +seed=");
    endtask

    // ------------------------------------------------------------------------
    // Inputs file
    // ------------------------------------------------------------------------
    real inputs [$];

    task automatic read_inputs();
        int    file;
        int    line_number = 0;
        string line;

        file = $fopen(inputs_path, "r");
        if (file == 0)
            $fatal(1, "converter_tb: cannot open '%s'", inputs_path);
        while ($fgets(line, file) > 0) begin
            line_number++;
            if (line == "\n")
                continue;
            inputs.push_back(text::scanned(line, inputs_path));
        end
        $fclose(file);
        if (inputs.size() == 0)
            $fatal(1, "converter_tb: '%s' holds no input", inputs_path);
    endtask

    // ------------------------------------------------------------------------
    // Decisions of each conversion
    // ------------------------------------------------------------------------
    // Recorded from each stage's own tag, apart from the correction logic
    int digits  [];
    int flashes [];

    function automatic bit recorded(input int n);
        return n >= 0 && n < inputs.size();
    endfunction

    genvar k;

    for (k = 1; k <= STAGES; k = k + 1) begin : recorders
        always @(dut.stages[k].unit.conversion)
            if (recorded(dut.stages[k].unit.conversion))
                digits[STAGES * dut.stages[k].unit.conversion + k - 1] = dut.stages[k].unit.digit;
    end

    always @(dut.last.conversion)
        if (recorded(dut.last.conversion))
            flashes[dut.last.conversion] = dut.last.count;

    // sum d_k 2^(7-k) + f with d_k in 0..2, clipped to 0..255
    function automatic int own_code(input int n);
        int sum = flashes[n];
        for (int k = 1; k <= STAGES; k++)
            sum += (digits[STAGES * n + k - 1] + 1) * (1 << (7 - k));
        return (sum < 0) ? 0 : (sum > 255) ? 255 : sum;
    endfunction

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------
    int  output_file;
    int  count;
    real half;
    int  n;

    initial begin
        read_plusargs();
        trim = trim_word[4:0];
        test = test_code[1:0];
        dut.configure(params_path, rate, seed);
        read_inputs();
        count = inputs.size();

        digits  = new[STAGES * count];
        flashes = new[count];
        foreach (digits[i])
            digits[i] = UNSEEN;
        foreach (flashes[i])
            flashes[i] = UNSEEN;

        output_file = $fopen(output_path, "w");
        if (output_file == 0)
            $fatal(1, "converter_tb: cannot write '%s'", output_path);
        $fdisplay(output_file, "# index input d1 d2 d3 d4 d5 d6 flash own_code dout");

        // Clock period in ns; 20 MS/s halves the 10 MS/s period
        half = dut.params.get("period") * 1.0e9 / 2.0 * 10.0 / rate;

        // A reset edge the logic sees, released a quarter cycle before the
        // first falling edge
        #(half / 4.0) rst_n = 1'b0;
        #(half / 4.0) rst_n = 1'b1;
        #(half / 2.0);

        // Falling edge m samples input m - WARMUP, rising edge m + 1 follows
        for (int m = 0; m < WARMUP + count + LATENCY; m++) begin
            clk = 1'b0;
            #(half);
            clk = 1'b1;
            vin_conversion = m + 1 - WARMUP;
            vin = recorded(vin_conversion) ? inputs[vin_conversion] : 0.0;
            #(half / 2.0);

            n = m - LATENCY - WARMUP;
            if (recorded(n)) begin
                if (dvalid !== 1'b1)
                    $fatal(1, "converter_tb: DVALID low for conversion %0d", n);
                if (^dout === 1'bx)
                    $fatal(1, "converter_tb: DOUT unknown for conversion %0d", n);
                if (flashes[n] == UNSEEN)
                    $fatal(1, "converter_tb: no flash decision for conversion %0d", n);
                for (int k = 1; k <= STAGES; k++)
                    if (digits[STAGES * n + k - 1] == UNSEEN)
                        $fatal(1, "converter_tb: no stage %0d decision for conversion %0d", k, n);
                $fdisplay(output_file, "%0d %.9e %0d %0d %0d %0d %0d %0d %0d %0d %0d",
                          n, inputs[n],
                          digits[STAGES * n], digits[STAGES * n + 1], digits[STAGES * n + 2],
                          digits[STAGES * n + 3], digits[STAGES * n + 4], digits[STAGES * n + 5],
                          flashes[n], own_code(n), dout);
            end
            #(half / 2.0);
        end

        $fdisplay(output_file, "# conversions %0d", count);
        $fclose(output_file);
        $finish;
    end

endmodule
