// ==============================================================================
// text.sv    Text parsing shared by the model's readers
// ==============================================================================
`timescale 1ns/1ps

package text;

    // Characters as numbers, since a comparison with a string literal is a
    // slow string comparison in Icarus
    localparam byte SPACE  = 8'h20;
    localparam byte TAB    = 8'h09;
    localparam byte RETURN = 8'h0d;
    localparam byte FEED   = 8'h0a;
    localparam byte HASH   = 8'h23;
    localparam byte PLUS   = 8'h2b;
    localparam byte MINUS  = 8'h2d;
    localparam byte POINT  = 8'h2e;
    localparam byte ZERO   = 8'h30;
    localparam byte NINE   = 8'h39;
    localparam byte UPPER_E = 8'h45;
    localparam byte LOWER_E = 8'h65;

    // Text without leading and trailing white space
    function automatic string trimmed(input string line);
        int  first = 0;
        int  last  = line.len() - 1;
        byte character;
        while (first <= last) begin
            character = line[first];
            if (character != SPACE && character != TAB && character != RETURN && character != FEED)
                break;
            first++;
        end
        while (last >= first) begin
            character = line[last];
            if (character != SPACE && character != TAB && character != RETURN && character != FEED)
                break;
            last--;
        end
        if (first > last)
            return "";
        return line.substr(first, last);
    endfunction

    // Text before a '#' comment
    function automatic string uncommented(input string line);
        for (int i = 0; i < line.len(); i++)
            if (line[i] == HASH)
                if (i == 0)
                    return "";
                else
                    return line.substr(0, i - 1);
        return line;
    endfunction

    // A decimal number such as -1.5e-9. This is the part of Python's float
    // syntax that the project writes; inf, nan and underscores are refused.
    // Read as sign, digits, point, digits, exponent letter, sign, digits
    function automatic bit is_number(input string word);
        int  part     = 0;
        int  mantissa = 0;
        int  exponent = 0;
        byte character;

        for (int i = 0; i < word.len(); i++) begin
            character = word[i];
            if (character >= ZERO && character <= NINE) begin
                if (part <= 2) begin
                    mantissa++;
                    part = (part == 0) ? 1 : part;
                end else begin
                    exponent++;
                    part = 5;
                end
            end else if ((character == PLUS || character == MINUS) && (part == 0 || part == 3))
                part = part + 1;
            else if (character == POINT && part <= 1)
                part = 2;
            else if ((character == LOWER_E || character == UPPER_E) && part >= 1 && part <= 2 && mantissa > 0)
                part = 3;
            else
                return 1'b0;
        end
        return mantissa > 0 && (part <= 2 || exponent > 0);
    endfunction

    // Finite value of a word that is_number accepts; stops on anything else
    function automatic real number(input string word, input string where);
        real value;
        if (!is_number(word))
            $fatal(1, "%s: '%s' is not a number", where, word);
        value = word.atoreal();
        if (!(value - value == 0.0))
            $fatal(1, "%s: '%s' is not finite", where, word);
        return value;
    endfunction

    // The same for a whole line, quicker than number on long files. Icarus's
    // %f takes no inf, nan or hexadecimal, and any text after the number
    // is left for %s, so the count is 1 only for a number alone.
    function automatic real scanned(input string line, input string where);
        real   value;
        string rest;
        if ($sscanf(line, "%f%s", value, rest) != 1)
            $fatal(1, "%s: '%s' is not a number", where, line);
        if (!(value - value == 0.0))
            $fatal(1, "%s: '%s' is not finite", where, line);
        return value;
    endfunction

endpackage
