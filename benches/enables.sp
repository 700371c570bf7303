adc9 whole converter: enables against the phases they gate, and switch overlap
.include levels/sha.spice
.include levels/mdac.spice
.include levels/adc9_core.spice
.include benches/adc9_harness.inc
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/adc_seq_cosim.vvp"] delay=500p

* supplies
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}

* power-down released at 200 ns; one conversion samples at about 2.25 us
vpd pd0 0 pwl(0 {vddd} 200n {vddd} 200.2n 0)
rpd pd0 pd 100

* near-full-scale input at mid-rail common mode
vinp inp0 0 1.975
vinn inn0 0 1.025
rinp inp0 inp 100
rinn inn0 inn 100

.control
set num_threads=1
save v(xcore.en_in_a) v(xcore.en_res_a) v(xcore.en_amp_a) v(xcore.en_ms_a) v(xcore.p1d) v(xcore.p1) v(xcore.p2) v(xcore.sin) v(xcore.sres) v(xcore.sms) v(xcore.amp) v(vdda)
* steps of at most 5 ns between clock edges, which keep their own short steps
tran 5n 4.6u
set wr_singlescale
set wr_vecnames
wrdata enables.txt v(xcore.en_in_a) v(xcore.en_res_a) v(xcore.en_amp_a) v(xcore.en_ms_a) v(xcore.p1d) v(xcore.p1) v(xcore.p2) v(xcore.sin) v(xcore.sres) v(xcore.sms) v(xcore.amp) v(vdda)
.endc
.end
