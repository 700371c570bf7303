// adc_seq wrapper for d_cosim
`timescale 1ns/1ps

// ivlng hands the first element of each d_cosim vector to the most significant bit, so
// the deck lists the pins in the order of the concatenations below.
module adc_seq_cosim (
    input  logic [4:0]  pins_in,
    output logic [13:0] pins_out
);

    logic       clk, pd, biasok, comp_h, comp_l;
    logic       en_in, en_res, en_amp, en_ms, valid;
    logic [8:0] d;

    assign {clk, pd, biasok, comp_h, comp_l} = pins_in;
    assign pins_out = {en_in, en_res, en_amp, en_ms, d, valid};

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

    // Report progress into the simulator's log, so a long transient shows each code as it
    // comes and the simulated time once a microsecond (one rising edge of five)
    always @(posedge clk)
        if ($time % 1000 < 200)
            $display("sequencer: %0.1f us simulated", $realtime / 1000.0);

    always @(posedge valid)
        $display("sequencer: code %0d at %0.3f us", d, $realtime / 1000.0);

endmodule
