// adc9 analog core
`timescale 1ns/1ps

module adc9_analog (
    input  logic clk,
    input  logic pd,
    input  logic en_in,
    input  logic en_res,
    input  logic en_amp,
    input  logic en_ms,
    input  real  vin,
    output logic comp_h,
    output logic comp_l,
    output logic biasok
);

    real  held, residue;
    logic held_ok, residue_ok;

    adc9_sha sha (
        .clk        (clk),
        .pd         (pd),
        .en_in      (en_in),
        .en_res     (en_res),
        .vin        (vin),
        .residue    (residue),
        .residue_ok (residue_ok),
        .held       (held),
        .held_ok    (held_ok)
    );

    adc9_mdac mdac (
        .clk        (clk),
        .pd         (pd),
        .en_amp     (en_amp),
        .en_ms      (en_ms),
        .held       (held),
        .held_ok    (held_ok),
        .comp_h     (comp_h),
        .comp_l     (comp_l),
        .residue    (residue),
        .residue_ok (residue_ok)
    );

    adc9_comp #(.Stream(3)) high (
        .clk       (clk),
        .pd        (pd),
        .vin       (held),
        .vin_ok    (held_ok),
        .threshold (adc9_params::comp_high),
        .decision  (comp_h)
    );

    adc9_comp #(.Stream(4)) low (
        .clk       (clk),
        .pd        (pd),
        .vin       (held),
        .vin_ok    (held_ok),
        .threshold (adc9_params::comp_low),
        .decision  (comp_l)
    );

    adc9_bias bias (
        .pd     (pd),
        .biasok (biasok)
    );

endmodule
