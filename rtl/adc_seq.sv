// Conversion sequencer with RSD correction
`timescale 1ns/1ps

module adc_seq (
    input  logic       clk,
    input  logic       pd,
    input  logic       biasok,
    input  logic       comp_h,
    input  logic       comp_l,
    output logic       en_in,
    output logic       en_res,
    output logic       en_amp,
    output logic       en_ms,
    output logic [8:0] d,
    output logic       valid
);

    localparam logic [3:0] LastPeriod        = 4'd9;
    localparam logic [3:0] LastAmplifyPeriod = 4'd8;
    localparam logic [3:0] LastSamplePeriod  = 4'd7;
    localparam logic [2:0] BiasPeriods       = 3'd5;

    logic       release_meta, release_sync;
    logic       bias_meta, bias_sync;
    logic [2:0] bias_count;
    logic [3:0] warm_count;
    logic       running;
    logic [3:0] period;
    logic       decision_up, decision_down;
    logic [7:0] digits_up, digits_down;

    wire warm_done   = warm_count[3];
    wire bias_ready  = bias_count == BiasPeriods;
    wire converting  = running && bias_sync;
    wire last_period = converting && period == LastPeriod;
    wire keep_going  = converting && period != LastPeriod;

    // The next rising edge starts period 0. Every register it reads changes on the rising
    // edge, so the falling-edge enables and the rising-edge state agree on it.
    wire start_next = running ? last_period : (warm_done && bias_sync && bias_ready);

    // Synchronise the release of pd. Only the synchronisers and the decision and digit
    // registers can see the release close to a clock edge, and the digits are flushed before
    // they are used. Every other register has its reset value at its input until release_sync
    // is high.
    always_ff @(posedge clk or posedge pd)
        if (pd) {release_sync, release_meta} <= 2'b00;
        else    {release_sync, release_meta} <= {release_meta, 1'b1};

    // Synchronise biasok
    always_ff @(posedge clk or posedge pd)
        if (pd) {bias_sync, bias_meta} <= 2'b00;
        else    {bias_sync, bias_meta} <= {bias_meta, biasok};

    // Count the periods that biasok has been high. A start needs six, because after VDDA
    // returns the amplifiers' CM loops settle for about 1.2 us after biasok rises.
    always_ff @(posedge clk or posedge pd)
        if (pd)               bias_count <= 3'd0;
        else if (!bias_sync)  bias_count <= 3'd0;
        else if (!bias_ready) bias_count <= bias_count + 3'd1;

    // Count eight warm-up periods
    always_ff @(posedge clk or posedge pd)
        if (pd)                             warm_count <= 4'd0;
        else if (release_sync && !warm_done) warm_count <= warm_count + 4'd1;

    // Step through the ten periods
    always_ff @(posedge clk or posedge pd)
        if (pd) begin
            running <= 1'b0;
            period  <= 4'd0;
            en_ms   <= 1'b0;
        end else begin
            running <= start_next || keep_going;
            period  <= keep_going ? period + 4'd1 : 4'd0;
            en_ms   <= start_next || (keep_going && period < LastSamplePeriod);
        end

    // Launch phi1 enables and register the decisions on the falling edge
    always_ff @(negedge clk or posedge pd)
        if (pd) begin
            en_in         <= 1'b0;
            en_res        <= 1'b0;
            en_amp        <= 1'b0;
            decision_up   <= 1'b0;
            decision_down <= 1'b0;
        end else begin
            en_in         <= start_next;
            en_res        <= converting && period < LastAmplifyPeriod;
            en_amp        <= converting && period < LastAmplifyPeriod;
            decision_up   <= comp_h;
            decision_down <= !comp_h && !comp_l;
        end

    // Shift the decisions in every period. The last eight shifts before the edge that
    // ends period 9 are exactly d(1) to d(8), so the registers need no clearing.
    always_ff @(posedge clk or posedge pd)
        if (pd) begin
            digits_up   <= 8'd0;
            digits_down <= 8'd0;
        end else begin
            digits_up   <= {digits_up[6:0], decision_up};
            digits_down <= {digits_down[6:0], decision_down};
        end

    // Add the digits with RSD correction. 256 + up - down - d9 equals up + ~down + !d9, and
    // it spans exactly 0 to 511, so the clamp needs no logic.
    always_ff @(posedge clk or posedge pd)
        if (pd) begin
            d     <= 9'd0;
            valid <= 1'b0;
        end else begin
            valid <= last_period;
            if (last_period)
                d <= {1'b0, digits_up} + {1'b0, ~digits_down} + {8'd0, !decision_down};
        end

endmodule
