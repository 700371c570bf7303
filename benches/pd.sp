adc9 analog supply current in power-down, clock running and then stopped
.include levels/sha.spice
.include levels/mdac.spice
.include levels/adc9_core.spice
.include benches/adc9_harness.inc
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/adc_seq_cosim.vvp"] delay=500p

vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vpd pd 0 {vddd}
einp inp0 0 vol='1.5 + 0.5*0.3014'
einn inn0 0 vol='1.5 - 0.5*0.3014'
rinp inp0 inp 100
rinn inn0 inn 100

.control
set num_threads=1

* stop the clock low after ten pulses, at 2 us
let vd = @vvddd[dc]
alter @vclk[pulse] = [ 0 $&vd 50n 0.2n 0.2n 99.8n 200n 10 ]

save i(vvdda) v(valid) v(clk)
* steps of at most 5 ns between clock edges, which keep their own short steps
tran 5n 3.5u
meas tran ia avg i(vvdda) from=1u to=2u
meas tran ia_stopped avg i(vvdda) from=2.5u to=3.5u
meas tran clk_late max v(clk) from=2.1u to=3.5u
meas tran valid_max max v(valid) from=0.1u to=3.5u
let ipd_ua = -1e6 * ia
let ipd_stopped_ua = -1e6 * ia_stopped
echo "ipd_ua = $&ipd_ua"
echo "valid_in_pd = $&valid_max"

* the stopped figure only counts if the clock really stayed low
if clk_late gt 0.2
  echo "error: CLK still toggles after 2.1 us ($&clk_late V)"
  quit 1
end
echo "ipd_stopped_ua = $&ipd_stopped_ua"
.endc
.end
