sha hold error at the mdac sampling edge, sha level alone
.param vicm=0.5
.include cells/ota.spice
.include cells/tgate.spice
.include cells/ladder.spice
.include cells/bias.spice
.include cells/clkgen.spice
.include cells/swdrv.spice
.include cells/refdec.spice
.include cells/comp.spice
.include cells/sha_net.spice
.include cells/mdac_net.spice
.include levels/sha.spice
.include levels/mdac.spice
.include benches/sha_harness.inc

* input common mode held for a warm-up conversion and the judged one
vcmin cmin 0 {vicm}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vd = v(vdda)
set supply = "$&vd"
save v(soutp) v(soutn) v(inp) v(inn) v(vcm) v(p2e) v(sin) v(vdda)

* run to the end of the judged conversion's first hold, in steps of at most
* 5 ns between clock edges, which keep their own short steps
tran 5n 2.42u
wrdata sha_hold.txt v(soutp) v(soutn) v(inp) v(inn) v(vcm) v(p2e) v(sin) v(vdda)

* Run again with CLK high for 60 ns, so that every hold lasts 140 ns and ends
* at the same rising edge. The enables still change while CLK is low.
alter @vclk[pulse] = [ 0 $supply 0.2n 0.2n 0.2n 59.8n 200n ]
tran 5n 2.42u
wrdata sha_hold_long.txt v(soutp) v(soutn) v(inp) v(inn) v(vcm) v(p2e) v(sin) v(vdda)
.endc
.end
