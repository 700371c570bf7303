// adc9 bias generator
`timescale 1ns/1ps

module adc9_bias (
    input  logic pd,
    output logic biasok
);

    import adc9_params::*;

    int releases = 0;

    initial biasok = 1'b0;

    // Rise bias_delay after a release unless pd has come back since
    task automatic rise_after(input int release_index);
        #(bias_delay * 1.0e9);
        if (pd === 1'b0 && releases == release_index)
            biasok = 1'b1;
    endtask

    always @(pd) begin
        releases++;
        if (pd !== 1'b0)
            biasok = 1'b0;
        else
            fork
                rise_after(releases);
            join_none
    end

endmodule
