// Sequencer testbench around the analog model
`timescale 1ns/1ps

module tb_logic;

    localparam real ClockPeriod = 200.0;
    localparam real Vref        = 1.0;
    localparam int  SweepPoints = 1200;
    localparam real SweepSpan   = 1.1 * Vref;

    import adc9_params::load;

    logic       clk         = 1'b0;
    logic       pd          = 1'b1;
    logic       bias_allow  = 1'b0;
    logic       gross_fault = 1'b0;
    real        x           = 0.0;
    logic       model_biasok, comp_h, comp_l;
    logic       en_in, en_res, en_amp, en_ms, valid;
    logic [8:0] d;
    string      params_path;

    // The bench can hold biasok low, and can pull comp_l low under comp_h
    wire biasok       = model_biasok && bias_allow;
    wire comp_l_logic = comp_l && !(gross_fault && comp_h);

    int passed = 0;
    int failed = 0;

    adc9_analog analog (
        .clk    (clk),
        .pd     (pd),
        .en_in  (en_in),
        .en_res (en_res),
        .en_amp (en_amp),
        .en_ms  (en_ms),
        .vin    (x),
        .comp_h (comp_h),
        .comp_l (comp_l),
        .biasok (model_biasok)
    );

    adc_seq dut (
        .clk    (clk),
        .pd     (pd),
        .biasok (biasok),
        .comp_h (comp_h),
        .comp_l (comp_l_logic),
        .en_in  (en_in),
        .en_res (en_res),
        .en_amp (en_amp),
        .en_ms  (en_ms),
        .d      (d),
        .valid  (valid)
    );

    always #(ClockPeriod / 2.0) clk = !clk;

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            if (failed <= 30)
                $display("FAIL at %0.1f ns: %s", $realtime, what);
        end
    endtask

    function automatic int ideal_code(input real x);
        real level;
        level = $floor(256.0 * (1.0 + x / Vref) + 0.25);
        if (level < 0.0)   return 0;
        if (level > 511.0) return 511;
        return int'(level);
    endfunction

    // Count phi1 phases that gate both the input and the residue
    int gate_clash = 0;

    always @(posedge clk)
        if (en_in && en_res)
            gate_clash++;

    // Reference sequence
    //
    // The sequence is predicted from the rules alone, with the release counted in clock edges
    // and biasok taken from its samples on the last seven rising edges. The synchronised
    // biasok of a period is the sample taken one edge before the period began.
    int         released_edges = 0;
    bit  [6:0]  bias_samples   = 7'b0000000;
    bit         ref_running    = 1'b0;
    int         ref_period     = 0;
    bit         ref_en_in      = 1'b0;
    bit         ref_en_res     = 1'b0;
    bit         ref_en_ms      = 1'b0;
    bit         ref_valid      = 1'b0;
    logic [8:0] ref_d          = 9'd0;
    real        converted_x    = 0.0;
    int         codes_checked  = 0;
    int         valid_count    = 0;
    int         launches       = 0;
    bit         saw_zero       = 1'b0;
    bit         saw_full       = 1'b0;
    realtime    release_time   = 0.0;
    realtime    first_valid    = 0.0;
    int         first_valid_edge = 0;
    int         invalid_decisions = 0;
    event       launch;

    function automatic bit ref_start_next();
        bit sync_ok, ready, warm_ok;
        sync_ok = bias_samples[1];
        ready   = &bias_samples[6:1];
        warm_ok = released_edges >= 10;
        if (ref_running)
            return ref_period == 9 && sync_ok;
        return warm_ok && ready;
    endfunction

    always @(posedge clk) begin
        bit start, sync_ok, decision_due;
        if (!pd) begin
            decision_due = ref_running && ref_period <= 8;
            start   = ref_start_next();
            sync_ok = bias_samples[1];
            ref_valid = ref_running && ref_period == 9 && sync_ok;
            if (ref_valid) begin
                ref_d = 9'(ideal_code(converted_x));
                valid_count++;
                if (first_valid == 0.0) begin
                    first_valid      = $realtime;
                    first_valid_edge = released_edges + 1;
                end
            end
            if (start) begin
                ref_running = 1'b1;
                ref_period  = 0;
            end else if (ref_running && sync_ok) begin
                ref_period++;
            end else begin
                ref_running = 1'b0;
                ref_period  = 0;
            end
            ref_en_ms = ref_running && ref_period <= 7;
            bias_samples = {bias_samples[5:0], biasok};
            if (released_edges < 1000)
                released_edges++;

            #1;
            check(en_ms === ref_en_ms, $sformatf("en_ms %b, expected %b", en_ms, ref_en_ms));
            check(valid === ref_valid, $sformatf("valid %b, expected %b", valid, ref_valid));
            check(d === ref_d, $sformatf("d %0d, expected %0d (x = %f)", d, ref_d, converted_x));
            if (decision_due && analog.sha.held_ok !== 1'b1) begin
                invalid_decisions++;
                check(1'b0, "a decision of a running conversion was taken on an invalid value");
            end
            if (ref_valid) begin
                codes_checked++;
                saw_zero |= d === 9'd0;
                saw_full |= d === 9'd511;
            end
        end
    end

    always @(negedge clk) begin
        if (!pd) begin
            if (ref_running && ref_period == 0)
                converted_x = x;
            ref_en_in  = ref_start_next();
            ref_en_res = ref_running && bias_samples[1] && ref_period <= 7;
            if (ref_en_in) begin
                launches++;
                -> launch;
            end

            #1;
            check(en_in === ref_en_in, $sformatf("en_in %b, expected %b", en_in, ref_en_in));
            check(en_res === ref_en_res, $sformatf("en_res %b, expected %b", en_res, ref_en_res));
            check(en_amp === ref_en_res, $sformatf("en_amp %b, expected %b", en_amp, ref_en_res));
        end
    end

    // Power-down resets the reference at once
    always @(posedge pd) begin
        released_edges = 0;
        bias_samples   = 7'b0000000;
        ref_running    = 1'b0;
        ref_period     = 0;
        ref_en_in      = 1'b0;
        ref_en_res     = 1'b0;
        ref_en_ms      = 1'b0;
        ref_valid      = 1'b0;
        ref_d          = 9'd0;
    end

    // Enable edges
    //
    // Enables of phi1 may change only on a falling edge, and en_ms, valid and d only on a
    // rising edge, except for the reset that pd forces.
    realtime last_rise = -1.0;
    realtime last_fall = -1.0;
    int      edge_faults = 0;

    always @(posedge clk) last_rise = $realtime;
    always @(negedge clk) last_fall = $realtime;

    always @(en_in or en_res or en_amp)
        if (!pd && $realtime != last_fall) begin
            edge_faults++;
            check(1'b0, "a phi1 enable changed away from a falling edge");
        end

    always @(en_ms or valid or d)
        if (!pd && $realtime != last_rise) begin
            edge_faults++;
            check(1'b0, "en_ms, valid or d changed away from a rising edge");
        end

    // Bias generator
    always @(posedge model_biasok) begin
        real expected;
        expected = adc9_params::bias_delay * 1.0e9;
        check(!pd && $realtime - release_time > expected - 0.01
              && $realtime - release_time < expected + 0.01,
              $sformatf("model biasok rose %0.1f ns after release, expected %0.1f ns",
                        $realtime - release_time, expected));
    end

    // Scenario helpers
    //
    // biasok rises when both the model's own flag and the bench's allowance are high.
    // A negative delay keeps the allowance low.
    task automatic release_pd(input real allow_delay);
        @(posedge clk);
        #(37.0);
        pd = 1'b0;
        release_time = $realtime;
        first_valid  = 0.0;
        if (allow_delay == 0.0)
            bias_allow = 1'b1;
        else if (allow_delay > 0.0)
            fork
                begin
                    #(allow_delay);
                    bias_allow = 1'b1;
                end
            join_none
    endtask

    task automatic enter_pd();
        pd = 1'b1;
        bias_allow = 1'b0;
        #1;
        check(model_biasok === 1'b0, "model biasok low at once in power-down");
        check(en_in === 1'b0 && en_res === 1'b0 && en_amp === 1'b0 && en_ms === 1'b0,
              "enables low in power-down");
        check(d === 9'd0 && valid === 1'b0, "d and valid cleared in power-down");
    endtask

    task automatic wait_first_valid(input int expected_edge, input string label);
        int guard;
        guard = 0;
        do begin
            @(posedge clk);
            #2;
            guard++;
        end while (first_valid == 0.0 && guard < 200);
        check(first_valid != 0.0, {label, ": a first valid was given"});
        check(valid === 1'b1, {label, ": valid high at the first code"});
        check(first_valid_edge == expected_edge,
              $sformatf("%s: first valid on rising edge %0d after release, expected %0d",
                        label, first_valid_edge, expected_edge));
        $display("  %s: first valid %0.3f us after release, on rising edge %0d",
                 label, (first_valid - release_time) / 1000.0, first_valid_edge);
    endtask

    task automatic convert(input real value);
        @(launch);
        #10;
        x = value;
    endtask

    task automatic drain();
        repeat (2) @(launch);
        repeat (12) @(posedge clk);
    endtask

    // Stimulus
    initial begin
        int valid_before;
        real wake_us;

        if (!$value$plusargs("params=%s", params_path))
            params_path = "model/params/ideal.txt";
        load(params_path);

        $display("tb_logic: reset");
        repeat (3) @(posedge clk);
        #30;
        check(en_in === 1'b0 && en_res === 1'b0 && en_amp === 1'b0 && en_ms === 1'b0
              && d === 9'd0 && valid === 1'b0, "outputs cleared under pd");

        // Wake up on the model's own biasok
        $display("tb_logic: wake-up");
        release_pd(0.0);
        wait_first_valid(21, "model biasok");
        wake_us = (first_valid - release_time) / 1000.0;
        check(wake_us > 4.0 && wake_us <= 4.2,
              $sformatf("first valid %0.3f us after release, expected 4.0 to 4.2 us", wake_us));

        // Ramp across and beyond full scale
        $display("tb_logic: ramp of %0d levels from %0.2f V to %0.2f V",
                 SweepPoints, -SweepSpan, SweepSpan);
        for (int i = 0; i < SweepPoints; i++) begin
            convert(-SweepSpan + 2.0 * SweepSpan * i / (SweepPoints - 1));
            if (i % 300 == 299)
                $display("  %0d levels launched, %0d codes checked, %0d failed",
                         i + 1, codes_checked, failed);
        end

        // Code transitions, approached from both sides
        $display("tb_logic: code transitions");
        for (int code = 1; code < 512; code += 8) begin
            real edge_level;
            edge_level = Vref * ((code - 0.25) / 256.0 - 1.0);
            convert(edge_level - 1.0e-6);
            convert(edge_level + 1.0e-6);
        end

        // Over-range followed by in-range levels
        $display("tb_logic: over-range recovery");
        convert(1.6);
        convert(0.3217);
        convert(-1.6);
        convert(-0.6789);
        convert(1.02);
        convert(-0.0042);
        convert(-1.02);
        convert(0.9961);
        drain();
        $display("  %0d codes checked, %0d failed", codes_checked, failed);
        check(saw_zero && saw_full, "over-range gives codes 0 and 511");

        // comp_l low under comp_h high must still decode as +1
        $display("tb_logic: gross comparator fault");
        gross_fault = 1'b1;
        for (int i = 0; i < 12; i++)
            convert(-0.93 + 0.17 * i);
        drain();
        gross_fault = 1'b0;
        $display("  %0d codes checked, %0d failed", codes_checked, failed);

        // Power-down in each period and in each phase
        $display("tb_logic: power-down in every period");
        for (int period = 0; period < 10; period++) begin
            for (int phase = 0; phase < 2; phase++) begin
                while (!(ref_running && ref_period == period)) begin
                    @(posedge clk);
                    #2;
                end
                #(phase == 0 ? 30.0 : 130.0);
                enter_pd();
                repeat (3) @(posedge clk);
                release_pd(1100.0);
                wait_first_valid(23, $sformatf("pd in period %0d, phi%0d", period, phase + 1));
                convert(0.1 * period - 0.45 + 0.05 * phase);
                convert(-0.37);
                drain();
            end
        end

        // Late biasok decides the start
        $display("tb_logic: late biasok");
        enter_pd();
        repeat (2) @(posedge clk);
        release_pd(2530.0);
        wait_first_valid(30, "biasok 2.53 us after release");
        convert(0.5432);
        drain();

        // biasok lost during a conversion
        $display("tb_logic: biasok lost mid-conversion");
        while (!(ref_running && ref_period == 4)) begin
            @(posedge clk);
            #2;
        end
        #50;
        valid_before = valid_count;
        bias_allow = 1'b0;
        repeat (4) @(posedge clk);
        #2;
        check(!ref_running, "reference stopped after biasok fell");
        check(en_in === 1'b0 && en_res === 1'b0 && en_amp === 1'b0 && en_ms === 1'b0,
              "enables low after biasok fell");
        repeat (20) @(posedge clk);
        check(valid_count == valid_before, "no valid while biasok is low");
        #37;
        bias_allow = 1'b1;
        convert(-0.2468);
        convert(0.8642);
        drain();
        check(valid_count > valid_before, "conversions resume with biasok");

        // biasok never high
        $display("tb_logic: biasok held low");
        enter_pd();
        repeat (2) @(posedge clk);
        valid_before   = valid_count;
        launches = 0;
        release_pd(-1.0);
        repeat (200) @(posedge clk);
        #2;
        check(valid_count == valid_before && launches == 0, "no conversion with biasok low");
        check(en_in === 1'b0 && en_res === 1'b0 && en_amp === 1'b0 && en_ms === 1'b0
              && valid === 1'b0 && d === 9'd0, "outputs stay cleared with biasok low");

        check(gate_clash == 0, "input and residue sampling never gated in one phase");
        check(invalid_decisions == 0, "every decision of a running conversion was valid");
        check(edge_faults == 0, "every enable changed on its own edge");
        check(codes_checked >= SweepPoints, $sformatf("%0d codes checked", codes_checked));
        $display("tb_logic: %0d codes checked, %0d edge faults, %0d gate clashes",
                 codes_checked, edge_faults, gate_clash);
        $display("%0d passed, %0d failed", passed, failed);
        $display("failures = %0d", failed);
        if (failed != 0)
            $fatal(1, "tb_logic: %0d checks failed", failed);
        $finish(0);
    end

endmodule
