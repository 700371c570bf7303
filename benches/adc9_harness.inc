* adc9 testbench harness: references, clock, sequencer and its buffers
* The including deck supplies vdda, vddd, inp, inn and pd, and the model seq.

* Restore the default trtol, which ngspice cuts to 1 once XSPICE bridges are present.
* At 1 it took twice the timepoints and three times the rejected ones with the
* same codes (doc/simulation_cost.rst). KLU factors the matrix faster.
.option xtrtol=7 klu

* references through the stated source and bond wires
.include refsource.inc

* Give every node 1 Tohm to ground. Without it the run time depended on the
* order of the netlist's lines, up to 20 times the iterations, because some
* nodes are reached only through off transistors
* (doc/failures/floating-node-iterations.rst).
.option rshunt=1e12

* 5 MHz clock with real edges through 100 ohm
.param duty=0.5
vclk clk0 0 pulse(0 {vddd} 50n 0.2n 0.2n {200n*duty-0.2n} 200n)
rclk clk0 clk 100

* analog core
xcore inp inn vrefp vrefn vcm clk pd en_in_b en_res_b en_amp_b en_ms_b comp_h comp_l biasok
+ vdda vddd 0 adc9_core

* sequencer RTL in Icarus through d_cosim
ain [clk pd biasok comp_h comp_l] [dclk dpd dbiasok dcomp_h dcomp_l] pins_in
.model pins_in adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=50p fall_delay=50p
aseq [dclk dpd dbiasok dcomp_h dcomp_l]
+ [den_in den_res den_amp den_ms dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dvalid] seq
aout [den_in den_res den_amp den_ms dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dvalid]
+ [en_in en_res en_amp en_ms d8 d7 d6 d5 d4 d3 d2 d1 d0 valid] pins_out
.model pins_out dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=200p t_fall=200p

* logic output buffers into the level shifters
xbin en_in 0 0 vddd vddd en_in_b sky130_fd_sc_hd__buf_2
xbres en_res 0 0 vddd vddd en_res_b sky130_fd_sc_hd__buf_2
xbamp en_amp 0 0 vddd vddd en_amp_b sky130_fd_sc_hd__buf_2
xbms en_ms 0 0 vddd vddd en_ms_b sky130_fd_sc_hd__buf_2
cw_en_in en_in_b 0 20f
cw_en_res en_res_b 0 20f
cw_en_amp en_amp_b 0 20f
cw_en_ms en_ms_b 0 20f
