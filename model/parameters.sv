// ==============================================================================
// parameters.sv    Reader of the model's parameter file
// ==============================================================================
`timescale 1ns/1ps

module parameters;

    localparam int STAGES = 6;
    localparam int COUNT  = 4 + 7 * STAGES + 5 + 2 * STAGES + 3;

    string name   [0:COUNT-1];
    real   value  [0:COUNT-1];
    bit    found  [0:COUNT-1];
    bit    loaded = 1'b0;

    localparam byte EQUALS = 8'h3d;

    // ------------------------------------------------------------------------
    // Keys
    // ------------------------------------------------------------------------
    task automatic list_keys();
        int i = 0;
        name[i++] = "vref";
        name[i++] = "period";
        name[i++] = "amplify";
        name[i++] = "amplify_20m";
        for (int k = 1; k <= STAGES; k++) begin
            name[i++] = $sformatf("s%0d_cs", k);
            name[i++] = $sformatf("s%0d_cf", k);
            name[i++] = $sformatf("s%0d_cp", k);
            name[i++] = $sformatf("s%0d_a0", k);
            name[i++] = $sformatf("s%0d_tau", k);
            name[i++] = $sformatf("s%0d_slew", k);
            name[i++] = $sformatf("s%0d_noise", k);
        end
        for (int b = 0; b < 5; b++)
            name[i++] = $sformatf("s1_bit%0d", b);
        for (int k = 1; k <= STAGES; k++) begin
            name[i++] = $sformatf("sub%0d_offset_high", k);
            name[i++] = $sformatf("sub%0d_offset_low", k);
        end
        name[i++] = "flash_offset_high";
        name[i++] = "flash_offset_middle";
        name[i++] = "flash_offset_low";
        if (i != COUNT)
            $fatal(1, "parameters: %0d keys listed, expected %0d", i, COUNT);
    endtask

    function automatic int index_of(input string key);
        for (int i = 0; i < COUNT; i++)
            if (name[i] == key)
                return i;
        return -1;
    endfunction

    // ------------------------------------------------------------------------
    // File
    // ------------------------------------------------------------------------
    // Every key once, as key = value; anything else stops the run.
    task automatic load(input string path);
        int    file;
        int    line_number = 0;
        int    equals;
        int    i;
        string line;
        string key;
        string where;

        list_keys();
        for (i = 0; i < COUNT; i++)
            found[i] = 1'b0;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "parameters: cannot open '%s'", path);

        while ($fgets(line, file) > 0) begin
            line_number++;
            where = $sformatf("%s:%0d", path, line_number);
            line  = text::trimmed(text::uncommented(line));
            if (line.len() == 0)
                continue;

            equals = -1;
            for (i = 0; i < line.len() && equals < 0; i++)
                if (line[i] == EQUALS)
                    equals = i;
            if (equals <= 0 || equals == line.len() - 1)
                $fatal(1, "%s: not a line of key = value: '%s'", where, line);

            key = text::trimmed(line.substr(0, equals - 1));
            i   = index_of(key);
            if (i < 0)
                $fatal(1, "%s: unknown key '%s'", where, key);
            if (found[i])
                $fatal(1, "%s: repeated key '%s'", where, key);
            value[i] = text::number(text::trimmed(line.substr(equals + 1, line.len() - 1)), where);
            found[i] = 1'b1;
        end
        $fclose(file);

        for (i = 0; i < COUNT; i++)
            if (!found[i])
                $fatal(1, "parameters: '%s' has no key '%s'", path, name[i]);
        loaded = 1'b1;
    endtask

    function automatic real get(input string key);
        int i = index_of(key);
        if (!loaded)
            $fatal(1, "parameters: '%s' read before the file was loaded", key);
        if (i < 0)
            $fatal(1, "parameters: no key '%s'", key);
        return value[i];
    endfunction

endmodule
