// adc9 converter model
`timescale 1ns/1ps

module adc9_model (
    input  logic       clk,
    input  logic       pd,
    input  real        vin,
    output logic [8:0] d,
    output logic       valid
);

    logic comp_h, comp_l, biasok;
    logic en_in, en_res, en_amp, en_ms;

    adc9_analog analog (
        .clk    (clk),
        .pd     (pd),
        .en_in  (en_in),
        .en_res (en_res),
        .en_amp (en_amp),
        .en_ms  (en_ms),
        .vin    (vin),
        .comp_h (comp_h),
        .comp_l (comp_l),
        .biasok (biasok)
    );

    adc_seq sequencer (
        .clk    (clk),
        .pd     (pd),
        .biasok (biasok),
        .comp_h (comp_h),
        .comp_l (comp_l),
        .en_in  (en_in),
        .en_res (en_res),
        .en_amp (en_amp),
        .en_ms  (en_ms),
        .d      (d),
        .valid  (valid)
    );

endmodule
