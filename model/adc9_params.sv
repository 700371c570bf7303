// adc9 model parameters
`timescale 1ns/1ps

package adc9_params;

    // SHA
    real sha_gain   = 1.0;
    real sha_offset = 0.0;
    real sha_tau    = 1.0e-12;
    real sha_slew   = 1.0e12;
    // Estimate from .noise plus kT/C, because ngspice has no periodic noise analysis
    real sha_noise  = 0.0;

    // MDAC
    real mdac_gain     = 2.0;
    real mdac_ref_up   = 1.0;
    real mdac_ref_down = 1.0;
    real mdac_offset   = 0.0;
    real mdac_tau      = 1.0e-12;
    real mdac_slew     = 1.0e12;
    // Estimate from .noise plus kT/C, because ngspice has no periodic noise analysis
    real mdac_noise    = 0.0;

    // Comparators
    real comp_high  = 0.25;
    real comp_low   = -0.25;
    // Estimate from .noise plus kT/C, because ngspice has no periodic noise analysis
    real comp_noise = 0.0;

    // Timing and limits
    real gap        = 4.0e-9;
    real clip       = 2.0;
    real bias_delay = 0.6e-6;

    localparam int Count = 18;
    localparam int DefaultSeed = 20261221;

    // Name of each parameter by its index
    function automatic string name_of(input int index);
        case (index)
            0:  return "sha_gain";
            1:  return "sha_offset";
            2:  return "sha_tau";
            3:  return "sha_slew";
            4:  return "sha_noise";
            5:  return "mdac_gain";
            6:  return "mdac_ref_up";
            7:  return "mdac_ref_down";
            8:  return "mdac_offset";
            9:  return "mdac_tau";
            10: return "mdac_slew";
            11: return "mdac_noise";
            12: return "comp_high";
            13: return "comp_low";
            14: return "comp_noise";
            15: return "gap";
            16: return "clip";
            17: return "bias_delay";
            default: return "";
        endcase
    endfunction

    function automatic int index_of(input string name);
        for (int i = 0; i < Count; i++)
            if (name == name_of(i))
                return i;
        return -1;
    endfunction

    task automatic assign_value(input int index, input real value);
        case (index)
            0:  sha_gain      = value;
            1:  sha_offset    = value;
            2:  sha_tau       = value;
            3:  sha_slew      = value;
            4:  sha_noise     = value;
            5:  mdac_gain     = value;
            6:  mdac_ref_up   = value;
            7:  mdac_ref_down = value;
            8:  mdac_offset   = value;
            9:  mdac_tau      = value;
            10: mdac_slew     = value;
            11: mdac_noise    = value;
            12: comp_high     = value;
            13: comp_low      = value;
            14: comp_noise    = value;
            15: gap           = value;
            16: clip          = value;
            17: bias_delay    = value;
            default: ;
        endcase
    endtask

    function automatic bit is_space(input byte c);
        // Space, tab, line feed or carriage return
        return c == 8'd32 || c == 8'd9 || c == 8'd10 || c == 8'd13;
    endfunction

    // Split a line into its first two words and count them, dropping a comment
    task automatic split_words(input string line, output string name, output string value,
                               output int count);
        int first;
        byte c;
        count = 0;
        first = -1;
        name = "";
        value = "";
        for (int i = 0; i <= line.len(); i++) begin
            c = i < line.len() ? line[i] : " ";
            if (c == "#")
                c = " ";
            if (!is_space(c) && first < 0)
                first = i;
            if (is_space(c) && first >= 0) begin
                if (count == 0)
                    name = line.substr(first, i - 1);
                else if (count == 1)
                    value = line.substr(first, i - 1);
                count++;
                first = -1;
            end
            if (i < line.len() && line[i] == "#")
                break;
        end
    endtask

    // Parse a whole word as a number
    task automatic parse_real(input string word, output real value, output bit ok);
        string rest;
        int converted;
        rest = "";
        value = 0.0;
        converted = $sscanf(word, "%f%s", value, rest);
        // Accept -1 as well as 1, which is what Verilator returns when the input ends
        // right after the number
        ok = converted != 0 && rest.len() == 0;
    endtask

    // Read every parameter from a file of name-value lines; any fault is fatal
    task automatic load(input string path);
        int file, line_number, count, index;
        string line, name, word;
        real value;
        bit ok;
        bit given[Count];

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "adc9_params: cannot open %s", path);

        for (int i = 0; i < Count; i++)
            given[i] = 1'b0;
        line_number = 0;
        while ($fgets(line, file) != 0) begin
            line_number++;
            split_words(line, name, word, count);
            if (count == 0)
                continue;
            if (count != 2)
                $fatal(1, "adc9_params: %s:%0d: expected a name and a value", path, line_number);
            parse_real(word, value, ok);
            if (!ok)
                $fatal(1, "adc9_params: %s:%0d: %s is not a number", path, line_number, word);
            index = index_of(name);
            if (index < 0)
                $fatal(1, "adc9_params: %s:%0d: unknown parameter %s", path, line_number, name);
            if (given[index])
                $fatal(1, "adc9_params: %s:%0d: %s given twice", path, line_number, name);
            assign_value(index, value);
            given[index] = 1'b1;
        end
        $fclose(file);

        for (int i = 0; i < Count; i++)
            if (!given[i])
                $fatal(1, "adc9_params: %s gives no value for %s", path, name_of(i));
        $display("adc9_params: %0d parameters from %s", Count, path);
    endtask

    // Seed of one noise stream, from +seed=N
    function automatic int stream_seed(input int stream);
        int seed;
        if (!$value$plusargs("seed=%d", seed))
            seed = DefaultSeed;
        return seed * 7919 + stream * 104729 + 1;
    endfunction

    // Gaussian sample of unit variance
    task automatic gaussian(inout int seed, output real sample);
        sample = $dist_normal(seed, 0, 1000000) / 1.0e6;
    endtask

    function automatic real limit(input real v);
        if (v > clip)  return clip;
        if (v < -clip) return -clip;
        return v;
    endfunction

    // Single-pole settling from 0 towards target over a window, with a slew limit
    function automatic real settle(input real target, input real window, input real tau,
                                   input real slew);
        real linear, slewing, direction;
        if (window <= 0.0)
            return 0.0;
        linear = slew * tau;
        direction = target < 0.0 ? -1.0 : 1.0;
        if (direction * target <= linear)
            return target * (1.0 - $exp(-window / tau));
        slewing = (direction * target - linear) / slew;
        if (window < slewing)
            return direction * slew * window;
        return target - direction * linear * $exp(-(window - slewing) / tau);
    endfunction

endpackage
