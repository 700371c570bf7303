// adc9 model run driver
`timescale 1ns/1ps

module tb_model;

    localparam real ClockPeriod = 200.0;
    localparam int  ConversionPeriods = 10;
    localparam real Pi = 3.14159265358979323846;

    import adc9_params::load;
    import adc9_params::parse_real;

    logic       clk = 1'b0;
    logic       pd  = 1'b1;
    real        vin = 0.0;
    logic [8:0] d;
    logic       valid;

    string params_path, codes_path, levels_path, mode;
    int    samples, cycles, seed, codes_file;
    real   amplitude, ramp_from, ramp_to;
    real   levels[$];

    adc9_model dut (
        .clk   (clk),
        .pd    (pd),
        .vin   (vin),
        .d     (d),
        .valid (valid)
    );

    always #(ClockPeriod / 2.0) clk = !clk;

    task automatic require(input bit found, input string plusarg);
        if (!found)
            $fatal(1, "tb_model: +%s is required", plusarg);
    endtask

    // Read one level a line from a file, skipping blank lines and comments
    task automatic read_levels(input string path);
        int file, line_number;
        string line, word;
        real value;
        bit ok;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "tb_model: cannot open %s", path);
        line_number = 0;
        while ($fgets(line, file) != 0) begin
            line_number++;
            word = "";
            void'($sscanf(line, "%s", word));
            if (word.len() == 0 || word[0] == "#")
                continue;
            parse_real(word, value, ok);
            if (!ok)
                $fatal(1, "tb_model: %s:%0d: %s is not a level", path, line_number, word);
            levels.push_back(value);
        end
        $fclose(file);
    endtask

    // Build the stimulus, one level for each conversion
    task automatic build_levels();
        require($value$plusargs("mode=%s", mode), "mode");
        if (mode == "levels") begin
            require($value$plusargs("levels=%s", levels_path), "levels");
            read_levels(levels_path);
            samples = levels.size();
        end else if (mode == "sine") begin
            require($value$plusargs("samples=%d", samples), "samples");
            require($value$plusargs("cycles=%d", cycles), "cycles");
            require($value$plusargs("amplitude=%f", amplitude), "amplitude");
            for (int k = 0; k < samples; k++)
                levels.push_back(amplitude * $sin(2.0 * Pi * cycles * k / samples));
        end else if (mode == "ramp") begin
            require($value$plusargs("samples=%d", samples), "samples");
            require($value$plusargs("from=%f", ramp_from), "from");
            require($value$plusargs("to=%f", ramp_to), "to");
            for (int k = 0; k < samples; k++)
                levels.push_back(samples > 1 ? ramp_from + (ramp_to - ramp_from) * k / (samples - 1)
                                             : ramp_from);
        end else begin
            $fatal(1, "tb_model: unknown mode %s (sine, ramp or levels)", mode);
        end
        if (samples <= 0)
            $fatal(1, "tb_model: no levels to convert");
    endtask

    // Wait for the first valid after the release
    task automatic wait_first_valid();
        int limit;
        limit = 40 + int'(adc9_params::bias_delay * 1.0e9 / ClockPeriod);
        for (int edges = 0; edges < limit; edges++) begin
            @(posedge clk);
            #1;
            if (valid === 1'b1)
                return;
        end
        $fatal(1, "tb_model: no valid within %0d periods of the release", limit);
    endtask

    // Set each level after the previous conversion has sampled
    task automatic drive_levels();
        @(negedge clk);
        for (int k = 1; k < samples; k++) begin
            #(ClockPeriod / 4.0);
            vin = levels[k];
            repeat (ConversionPeriods) @(negedge clk);
        end
    endtask

    // Take one code every conversion period
    task automatic collect_codes();
        for (int k = 0; k < samples; k++) begin
            repeat (ConversionPeriods) @(posedge clk);
            #1;
            if (valid !== 1'b1)
                $fatal(1, "tb_model: code %0d missing at %0.1f ns", k, $realtime);
            if ($isunknown(d))
                $fatal(1, "tb_model: code %0d unknown at %0.1f ns", k, $realtime);
            $fdisplay(codes_file, "%0d", d);
            if ((k + 1) % 4096 == 0 && k + 1 < samples)
                $display("tb_model: %0d codes", k + 1);
        end
    endtask

    initial begin
        require($value$plusargs("params=%s", params_path), "params");
        require($value$plusargs("codes=%s", codes_path), "codes");
        if (!$value$plusargs("seed=%d", seed))
            seed = adc9_params::DefaultSeed;
        load(params_path);
        build_levels();
        $display("tb_model: %s, %0d conversions, seed %0d", mode, samples, seed);

        codes_file = $fopen(codes_path, "w");
        if (codes_file == 0)
            $fatal(1, "tb_model: cannot write %s", codes_path);

        vin = levels[0];
        #(5.0 * ClockPeriod + 37.0);
        pd = 1'b0;
        wait_first_valid();

        // The conversion that gave the first valid is not counted
        fork
            drive_levels();
            collect_codes();
        join
        $fclose(codes_file);
        $display("tb_model: %0d codes written to %s", samples, codes_path);
        $finish(0);
    end

endmodule
