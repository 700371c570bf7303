* Bias generator start-up

* ramp VDDA from zero, VDDD already up
vvdda vdda 0 pwl(0 0 100n {vdd})
vvddd vddd 0 {vddd}

* assert power-down at 5 us and release it at 10 us
vpd pd_src 0 pwl(0 0 5u 0 5.0002u {vdd} 10u {vdd} 10.0002u 0)
rpd pd_src pd 100
vpdb pdb_src 0 pwl(0 0 100n {vdd} 5u {vdd} 5.0002u 0 10u 0 10.0002u {vdd})
rpdb pdb_src pd_b 100

xdut pd pd_b biasok biasok_d ib1 ib2 ib3 ib4 vdda vddd 0 bias

* load every output with a consumer diode, ib1 through a current probe
xc1 c1 c1 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vprobe c1 ib1 0
xc2 ib2 ib2 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc3 ib3 ib3 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc4 ib4 ib4 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* load the flags
cbiasok biasok 0 10f
cbiasok_d biasok_d 0 5f

.option method=gear

.control
set num_threads=1
save i(vprobe) i(vvdda) i(vvddd) v(vdda) v(vddd) v(biasok) v(biasok_d) v(xdut.ns)
tran 1n 15u 0 5n

let ib = i(vprobe)
let ivdda = -i(vvdda)
let ivddd = -i(vvddd)
let vbiasok = v(biasok)

* Preset every measure to a failing value, because a failed meas keeps its old one.
let ib_final_a = 0
let ib_final_b = 0
let t_in_a = 999
let t_cross_a = 0
let t_in_b = 999
let t_cross_b = 0
let core_a = 0
let core_b = 0
let t35_a = 999
let t35_b = 999
let t_ok_a = 999
let t_ok_b = 999
let core_ok_a = 0
let core_ok_b = 0
let ok_early_a = 999
let ok_early_b = 999
let okd_run = 0
let okd_pd = 999
let vdda_run = 0
let vddd_run = 0
let i_run = 999
let i_pd = 999

* measure the settled currents, running and in power-down
meas tran ib_final_a avg ib from=4.5u to=4.99u
meas tran ib_final_b avg ib from=14.5u to=14.99u
meas tran i_run avg ivdda from=4.5u to=4.99u
meas tran i_pd avg ivdda from=9.5u to=9.99u
meas tran iddd_run avg ivddd from=4.5u to=4.99u
meas tran iddd_pd avg ivddd from=9.5u to=9.99u

* find the entry into the 1 % band, from the ramp and from the release
let err_a = abs(ib/ib_final_a - 1)
let err_b = abs(ib/ib_final_b - 1)
meas tran t_in_a when err_a=0.01 fall=last from=0 to=4.99u
meas tran t_cross_a when err_a=0.01 cross=last from=0 to=4.99u
meas tran t_in_b when err_b=0.01 fall=last from=10u to=14.99u
meas tran t_cross_b when err_b=0.01 cross=last from=10u to=14.99u

* find 35 % of the core current, read as the drop on the core resistor
let core = v(xdut.ns)
meas tran core_a avg core from=4.5u to=4.99u
meas tran core_b avg core from=14.5u to=14.99u
let core_err_a = 1 - core/core_a
let core_err_b = 1 - core/core_b
meas tran t35_a when core_err_a=0.65 fall=1 from=0 to=4.99u
meas tran t35_b when core_err_b=0.65 fall=1 from=10u to=14.99u

* find the flag rise at half the settled supply, and any earlier high level
meas tran vdda_run find v(vdda) at=4.9u
meas tran vddd_run find v(vddd) at=4.9u
let half = vdda_run / 2
let half_d = vddd_run / 2
set half = "$&half"
meas tran t_ok_a when vbiasok=$half rise=last from=0 to=4.99u
meas tran t_ok_b when vbiasok=$half rise=last from=10u to=14.99u
meas tran ok_early_a max vbiasok from=0 to=t35_a
meas tran ok_early_b max vbiasok from=10u to=t35_b
meas tran core_ok_a find core at=t_ok_a
meas tran core_ok_b find core at=t_ok_b
meas tran okd_run find v(biasok_d) at=4.9u
meas tran okd_pd find v(biasok_d) at=9.9u

* take a start time only where the current entered the band and stayed there
let t_start_ramp = 999
let t_start_pd = 999
if t_in_a < 5u
  if abs(t_in_a - t_cross_a) < 1p
    let t_start_ramp = t_in_a * 1e6
  end
end
if t_in_b < 15u
  if abs(t_in_b - t_cross_b) < 1p
    let t_start_pd = (t_in_b - 10u) * 1e6
  end
end
let t_start = t_start_ramp
if t_start_pd > t_start_ramp
  let t_start = t_start_pd
end

* Fail the flag if it rose before 35 % of the core current, or if biasok_d
* does not follow it on VDDD.
let okd_good = 0
if okd_run > half_d
  if okd_pd < half_d
    let okd_good = 1
  end
end
let t_biasok_ramp = 999
let t_biasok_pd = 999
if okd_good > 0
  if t_ok_a < 5u
    if ok_early_a < half
      let t_biasok_ramp = t_ok_a * 1e6
    end
  end
  if t_ok_b < 15u
    if ok_early_b < half
      let t_biasok_pd = (t_ok_b - 10u) * 1e6
    end
  end
end
let t_biasok = t_biasok_ramp
if t_biasok_pd > t_biasok_ramp
  let t_biasok = t_biasok_pd
end

* report the core current at the flag's rise, the lower of the two cases
let ok_core_pct = 100 * core_ok_a / core_a
if 100 * core_ok_b / core_b < ok_core_pct
  let ok_core_pct = 100 * core_ok_b / core_b
end

let ib_ua = ib_final_b * 1e6
let i_vdda_ua = i_run * 1e6
let ipd_ua = i_pd * 1e6
echo "t_start_ramp_us = $&t_start_ramp"
echo "t_start_pd_us = $&t_start_pd"
echo "t_start_us = $&t_start"
echo "t_biasok_us = $&t_biasok"
echo "biasok_core_pct = $&ok_core_pct"
echo "ib_ua = $&ib_ua"
echo "i_vdda_ua = $&i_vdda_ua"
echo "ipd_ua = $&ipd_ua"
.endc
.end
