adc9 supply power converting at 500 kS/s
.include levels/sha.spice
.include levels/mdac.spice
.include levels/adc9_core.spice
.include benches/adc9_harness.inc
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/adc_seq_cosim.vvp"] delay=500p

* supplies through zero-volt sources that carry the measured currents
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vpd pd0 0 pwl(0 {vddd} 200n {vddd} 200.2n 0)
rpd pd0 pd 100

* a near-full-scale DC input
einp inp0 0 vol='1.5 + 0.5*0.7014'
einn inn0 0 vol='1.5 - 0.5*0.7014'
rinp inp0 inp 100
rinn inn0 inn 100

.control
set num_threads=1
save v(valid) v(vdda) v(vddd) i(vvdda) i(vvddd)
* steps of at most 5 ns between clock edges, which keep their own short steps
tran 5n 9.2u
meas tran t_first when v(valid)=0.9 rise=1
let t_from = t_first
let t_to = t_first + 4u
meas tran ia avg i(vvdda) from=$&t_from to=$&t_to
meas tran id avg i(vvddd) from=$&t_from to=$&t_to
let p_mw = -1000 * (v(vdda)[0] * ia + v(vddd)[0] * id)
let pa_mw = -1000 * v(vdda)[0] * ia
let pd_mw = -1000 * v(vddd)[0] * id
echo "pa_mw = $&pa_mw"
echo "pdig_mw = $&pd_mw"
echo "p_mw = $&p_mw"
.endc
.end
