sha output common mode at both ends of the input common-mode range, one jump apart
.include levels/sha.spice
.include levels/mdac.spice
.include benches/sha_harness.inc

* input common mode 0.5 V for the warm-up and the first conversion, then 2.5 V
vcmin cmin 0 pwl(0 0.5 3.2u 0.5 3.21u 2.5)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "point 0.5" > points.txt
echo "point 2.5" >> points.txt
save v(soutp) v(soutn) v(inp) v(inn) v(vcm) v(p2e) v(sin) v(vdda)
* steps of at most 5 ns between clock edges, which keep their own short steps
tran 5n 6.01u
wrdata sha_cm.txt v(soutp) v(soutn) v(inp) v(inn) v(vcm) v(p2e) v(sin) v(vdda)
.endc
.end
