* Whole converter at five DC levels, one conversion each
* The including deck gives the levels l1 to l5 (differential volts) and the
* sequencer's d_cosim model, seq.

.param vicm=1.5

* supplies
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}

* power-down released at 200 ns, the bias starting from zero
vpd pd0 0 pwl(0 {vddd} 200n {vddd} 200.2n 0)
rpd pd0 pd 100

* Levels switched in phi2; the first conversion samples at about 2.25 us, ten
* clock periods after release, and the next ones every 2 us
vdiff diff 0 pwl(0 {l1} 2.4u {l1} 2.401u {l2} 4.4u {l2} 4.401u {l3} 6.4u {l3} 6.401u {l4}
+ 8.4u {l4} 8.401u {l5})
einp inp0 0 vol='{vicm} + 0.5*v(diff)'
einn inn0 0 vol='{vicm} - 0.5*v(diff)'
rinp inp0 inp 100
rinn inn0 inn 100

.control
set num_threads=1
save v(valid) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(xcore.sin) v(inp) v(inn) v(vdda) v(vddd)
* steps of at most 5 ns between clock edges, which keep their own short steps
tran 5n 12.4u
set wr_singlescale
set wr_vecnames
wrdata conversions.txt v(valid) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(xcore.sin) v(inp) v(inn) v(vdda) v(vddd)
.endc
