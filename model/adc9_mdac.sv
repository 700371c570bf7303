// adc9 multiplying DAC
`timescale 1ns/1ps

module adc9_mdac (
    input  logic clk,
    input  logic pd,
    input  logic en_amp,
    input  logic en_ms,
    input  real  held,
    input  logic held_ok,
    input  logic comp_h,
    input  logic comp_l,
    output real  residue,
    output logic residue_ok
);

    import adc9_params::*;

    logic    amplify = 1'b0;
    logic    take_sample = 1'b0;
    real     sample = 0.0;
    logic    sample_ok = 1'b0;
    realtime amplify_start = 0.0;
    int      seed;

    initial begin
        residue = 0.0;
        residue_ok = 1'b0;
        seed = stream_seed(2);
    end

    // Switch drivers latch en_amp while clk is low and en_ms while clk is high
    always @(posedge clk)
        amplify <= en_amp;

    always @(negedge clk)
        take_sample <= en_ms;

    // Sample the held value at the end of phi2. A sample that is not refreshed before an
    // amplify phase is marked invalid, because amplifying destroys it.
    always @(posedge clk) begin
        // Wait for the SHA to settle at this edge
        #0;
        amplify_start = $realtime;
        sample = held;
        sample_ok = take_sample && held_ok && !pd;
    end

    // Amplify in phi1 and give the residue at its end. The decision was latched on the
    // same held value as the sample, so it is valid exactly when the sample is.
    always @(negedge clk) begin
        real target, window, noise;
        integer decision;
        decision = comp_h ? 1 : (comp_l ? 0 : -1);
        gaussian(seed, noise);
        target = mdac_gain * sample + mdac_offset + mdac_noise * noise;
        if (decision > 0)
            target = target - mdac_ref_up;
        else if (decision < 0)
            target = target + mdac_ref_down;
        window = ($realtime - amplify_start) * 1.0e-9 - gap;
        residue = limit(settle(target, window, mdac_tau, mdac_slew));
        residue_ok = amplify && sample_ok && !pd;
        sample_ok = 1'b0;
    end

    always @(posedge pd)
        sample_ok = 1'b0;

endmodule
