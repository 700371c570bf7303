adc9 whole converter at DC levels near full scale and near the RSD thresholds
.param vicm=1.5
.include levels/sha.spice
.include levels/mdac.spice
.include levels/adc9_core.spice
.include benches/adc9_harness.inc
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/adc_seq_cosim.vvp"] delay=500p

* supplies
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}

* power-down released at 200 ns, the bias starting from zero
vpd pd0 0 pwl(0 {vddd} 200n {vddd} 200.2n 0)
rpd pd0 pd 100

* Differential levels at mid-code, one for each conversion, switched in phi2.
* Codes 509 and 2 lie at the ends of the swing, 320 and 191 next to the first
* stage's thresholds. The first conversion samples at about 2.25 us, ten clock
* periods after release.
.param l1=0.9893 l2=-0.9912 l3=0.2510 l4=-0.2529
vdiff diff 0 pwl(0 {l1} 2.4u {l1} 2.401u {l2} 4.4u {l2} 4.401u {l3} 6.4u {l3} 6.401u {l4})
einp inp0 0 vol='{vicm} + 0.5*v(diff)'
einn inn0 0 vol='{vicm} - 0.5*v(diff)'
rinp inp0 inp 100
rinn inn0 inn 100

.control
set num_threads=1
save v(valid) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(xcore.sin) v(inp) v(inn) v(vdda) v(vddd)
* steps of at most 5 ns between clock edges, which keep their own short steps
tran 5n 10.5u
set wr_singlescale
set wr_vecnames
wrdata conversions.txt v(valid) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(xcore.sin) v(inp) v(inn) v(vdda) v(vddd)
.endc
.end
