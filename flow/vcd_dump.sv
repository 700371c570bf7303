// Waveform dump of the sequencer testbench
`timescale 1ns/1ps
module adc_seq_vcd;

    string path;

    // Dump the sequencer only, to the file named by +vcd=PATH
    initial begin
        if (!$value$plusargs("vcd=%s", path))
            path = "adc_seq.vcd";
        $dumpfile(path);
        $dumpvars(0, tb_logic.dut);
    end

endmodule
