// adc9 latched comparator
`timescale 1ns/1ps

module adc9_comp #(
    parameter int Stream = 3
) (
    input  logic clk,
    input  logic pd,
    input  real  vin,
    input  logic vin_ok,
    input  real  threshold,
    output logic decision
);

    import adc9_params::*;

    int seed;

    initial begin
        decision = 1'b0;
        seed = stream_seed(Stream);
    end

    // Latch on the rising edge, at random on an invalid input
    always @(posedge clk) begin
        real noise;
        // Wait for the SHA to settle at this edge
        #0;
        gaussian(seed, noise);
        if (pd)
            decision = 1'b0;
        else if (vin_ok)
            decision = vin > threshold + comp_noise * noise;
        else
            decision = 1'($random(seed));
    end

endmodule
