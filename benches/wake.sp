adc9 wake-up from power-down, then a release with VDDA ramped up 1 us late
.include levels/sha.spice
.include levels/mdac.spice
.include levels/adc9_core.spice
.include benches/adc9_harness.inc
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/adc_seq_cosim.vvp"] delay=500p

* First case: VDDA up, power-down from the start, released at 0.2 us. Second
* case: power-down again at 4.5 us, after the first code and during the next
* conversion, VDDA removed from 4.7 us, released at 5.6 us, VDDA ramped back
* from 6.6 us.
vvdda vdda 0 pwl(0 {vdd} 4.7u {vdd} 4.9u 0 6.6u 0 6.8u {vdd})
vvddd vddd 0 {vddd}
vpd pd0 0 pwl(0 {vddd} 200n {vddd} 200.2n 0 4.5u 0 4.5002u {vddd} 5.6u {vddd} 5.6002u 0)
rpd pd0 pd 100

* End of the run: the second case by default, or the first case alone, which
* ends at 4.5 us with its first code
.param wake_end=12.9u
.csparam wake_end={wake_end}

* DC input at mid-code
einp inp0 0 vol='1.5 + 0.5*0.3014'
einn inn0 0 vol='1.5 - 0.5*0.3014'
rinp inp0 inp 100
rinn inn0 inn 100

.control
set num_threads=1
save v(valid) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(xcore.sin) v(inp) v(inn) v(vdda) v(vddd) v(pd) v(xcore.soutp) v(xcore.soutn) v(vcm) v(xcore.p2e)
* steps of at most 5 ns between clock edges, which keep their own short steps
tran 5n $&wake_end
set wr_singlescale
set wr_vecnames
wrdata conversions.txt v(valid) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(xcore.sin) v(inp) v(inn) v(vdda) v(vddd) v(pd) v(xcore.soutp) v(xcore.soutn) v(vcm) v(xcore.p2e)
.endc
.end
