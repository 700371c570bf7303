// adc9 sample-and-hold amplifier
`timescale 1ns/1ps

module adc9_sha (
    input  logic clk,
    input  logic pd,
    input  logic en_in,
    input  logic en_res,
    input  real  vin,
    input  real  residue,
    input  logic residue_ok,
    output real  held,
    output logic held_ok
);

    import adc9_params::*;

    logic    take_input = 1'b0;
    logic    take_residue = 1'b0;
    real     target = 0.0;
    logic    target_ok = 1'b0;
    realtime hold_start = 0.0;
    int      seed;

    initial begin
        held = 0.0;
        held_ok = 1'b0;
        seed = stream_seed(1);
    end

    // Switch drivers latch the phi1 enables while clk is low
    always @(posedge clk)
        {take_input, take_residue} <= {en_in, en_res};

    // Sample at the end of phi1 and start the hold
    always @(negedge clk) begin
        real v, noise;
        // Wait for the MDAC to give its residue at this edge
        #0;
        hold_start = $realtime;
        if (pd || (take_input && take_residue) || !(take_input || take_residue)) begin
            target_ok = 1'b0;
        end else begin
            v = take_input ? vin : residue;
            gaussian(seed, noise);
            target = sha_gain * v + sha_offset + sha_noise * noise;
            target_ok = take_input || residue_ok;
        end
    end

    // Settle until the MDAC and the comparators sample at the end of phi2
    always @(posedge clk) begin
        real window;
        window = ($realtime - hold_start) * 1.0e-9 - gap;
        held = limit(settle(target, window, sha_tau, sha_slew));
        held_ok = target_ok && !pd;
        target_ok = 1'b0;
    end

    always @(posedge pd)
        target_ok = 1'b0;

endmodule
