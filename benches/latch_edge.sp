latch edge: reference selects against the SHA residue sample, and the comparators' kick
.include levels/sha.spice
.include levels/mdac.spice
.include benches/sha_harness.inc

* mid-range input common mode; the residue holds do not depend on it
vcmin cmin 0 1.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(soutp) v(soutn) v(clk) v(p1e) v(p2e) v(sms) v(selp) v(selz) v(seln) v(vdda)
* one conversion, to the fall of its last amplify phase
tran 5n 1.95u
wrdata latch_edge.txt v(soutp) v(soutn) v(clk) v(p1e) v(p2e) v(sms) v(selp) v(selz) v(seln) v(vdda)
.endc
.end
