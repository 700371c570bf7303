* Comparator decisions around both thresholds
.include cells/bias.spice
.include cells/ladder.spice

* power each comparator from its own VDDA source
vvdda vdda 0 pwl(0 0 100n {vdd})
vvdda_h vdda_h 0 pwl(0 0 100n {vdd})
vvdda_l vdda_l 0 pwl(0 0 100n {vdd})
vvddd vddd 0 {vddd}

* start the bias generator by the supply ramp
rpdb vdda pd_b 100
rpd pd 0 100
xbias pd pd_b biasok biasok_d ib_h ib_l ib3 ib4 vdda vddd 0 bias
xc3 ib3 ib3 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc4 ib4 ib4 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cbiasok biasok 0 10f
cbiasok_d biasok_d 0 5f

* feed the ladder from the references through the stated source
.include benches/refsource.inc
xladder vrefp vrefn taph tapl 0 ladder

* step the held input at 1.5 V common mode, 10 ns after each falling edge
vinp inp_src 0 pwl(0.000u 1.5000 2.110u 1.5000
+ 2.111u 1.6125 2.310u 1.6125
+ 2.311u 1.6375 2.510u 1.6375
+ 2.511u 1.6125 2.710u 1.6125
+ 2.711u 1.3875 2.910u 1.3875
+ 2.911u 1.3625 3.110u 1.3625
+ 3.111u 1.3875 3.310u 1.3875
+ 3.311u 1.3625 3.510u 1.3625
+ 3.511u 2.0000 3.710u 2.0000
+ 3.711u 1.0000 3.910u 1.0000
+ 3.911u 1.6375 4.110u 1.6375
+ 4.111u 1.5000 4.310u 1.5000
+ 4.311u 1.6125)
rinp inp_src inp 100
vinn inn_src 0 pwl(0.000u 1.5000 2.110u 1.5000
+ 2.111u 1.3875 2.310u 1.3875
+ 2.311u 1.3625 2.510u 1.3625
+ 2.511u 1.3875 2.710u 1.3875
+ 2.711u 1.6125 2.910u 1.6125
+ 2.911u 1.6375 3.110u 1.6375
+ 3.111u 1.6125 3.310u 1.6125
+ 3.311u 1.6375 3.510u 1.6375
+ 3.511u 1.0000 3.710u 1.0000
+ 3.711u 2.0000 3.910u 2.0000
+ 3.911u 1.3625 4.110u 1.3625
+ 4.111u 1.5000 4.310u 1.5000
+ 4.311u 1.3875)
rinn inn_src inn 100

* clock at 5 MHz, rising edges at 2.2 us + k*200 ns
vclk clk_src 0 pulse(0 {vdd} 2.2u 0.2n 0.2n 99.8n 200n)
rclk clk_src clk 100

* wire comparator H at +Vref/4 and L at -Vref/4, and load their outputs
xh inp inn taph tapl clk outa_h outb_h outd_h ib_h vdda_h vddd 0 comp
xl inp inn tapl taph clk outa_l outb_l outd_l ib_l vdda_l vddd 0 comp
couta_h outa_h 0 20f
coutb_h outb_h 0 20f
coutd_h outd_h 0 10f
couta_l outa_l 0 20f
coutb_l outb_l 0 20f
coutd_l outd_l 0 10f

.option method=gear

.control
set num_threads=1
save v(clk) v(outa_h) v(outb_h) v(outd_h) v(outa_l) v(outb_l) v(outd_l) i(vvdda_h) i(vvdda_l) v(vdda) v(vddd)
tran 0.05n 4.6u 0 0.5n
linearize v(clk) v(outa_h) v(outb_h) v(outd_h) v(outa_l) v(outb_l) v(outd_l) i(vvdda_h) i(vvdda_l) v(vdda) v(vddd)

* list the expected decisions and the cycles with 25 mV of overdrive
compose exp_h values 0 1 0 0 0 0 0 1 0 1 0 0
compose exp_l values 1 1 1 1 0 1 0 1 0 1 1 1
compose near_h values 1 1 1 0 0 0 0 0 0 1 0 1
compose near_l values 0 0 0 1 1 1 1 0 0 0 0 0
let ncycle = 12

* find the half supplies and the step of the 0.05 ns grid
let tgrid = time
let step = tgrid[1] - tgrid[0]
let va = v(vdda)
let vd = v(vddd)
let half_a = va[length(va) - 1] / 2
let half_d = vd[length(vd) - 1] / 2
set half_a = "$&half_a"
set half_d = "$&half_d"

* check every cycle
let errors = 0
let t_decide = 0
let t_decide_d = 0
let prev_h = -1
let prev_l = -1
let k = 0
while k < ncycle
  let t_edge = 2.2u + k * 200n + 0.1n
  let t_to = t_edge + 20n
  set t_edge = "$&t_edge"
  set t_to = "$&t_to"

  * check levels 5 ns after the edge, near the end of the high phase and in reset
  let i1 = floor((t_edge + 5n - tgrid[0]) / step)
  let i2 = floor((t_edge + 95n - tgrid[0]) / step)
  let i3 = floor((t_edge + 195n - tgrid[0]) / step)
  let ah = pos(v(outa_h) - half_a)
  let bh = pos(v(outb_h) - half_a)
  let dh = pos(v(outd_h) - half_d)
  let al = pos(v(outa_l) - half_a)
  let bl = pos(v(outb_l) - half_a)
  let dl = pos(v(outd_l) - half_d)
  let eh = exp_h[k]
  let el = exp_l[k]
  let bad = abs(ah[i1] - eh) + abs(bh[i1] - 1 + eh) + abs(dh[i1] - eh)
  let bad = bad + abs(ah[i2] - eh) + abs(bh[i2] - 1 + eh) + abs(dh[i2] - eh)
  let bad = bad + abs(al[i1] - el) + abs(bl[i1] - 1 + el) + abs(dl[i1] - el)
  let bad = bad + abs(al[i2] - el) + abs(bl[i2] - 1 + el) + abs(dl[i2] - el)
  let bad = bad + ah[i3] + bh[i3] + al[i3] + bl[i3]
  let errors = errors + bad

  * Measure delays with 25 mV of overdrive only on a right decision, so that a
  * wrong one leaves the preset failing value rather than a failed measure.
  if near_h[k] > 0
    let td = 999
    let right = abs(ah[i1] - eh) + abs(bh[i1] - 1 + eh)
    if right < 0.5
      if eh > 0
        meas tran td when v(outa_h)=$half_a rise=1 from=$t_edge to=$t_to
      else
        meas tran td when v(outb_h)=$half_a rise=1 from=$t_edge to=$t_to
      end
    end
    if td - t_edge > t_decide
      let t_decide = td - t_edge
    end
    if prev_h > -1
      if abs(eh - prev_h) > 0
        let tdd = 999
        if abs(dh[i1] - eh) < 0.5
          meas tran tdd when v(outd_h)=$half_d cross=1 from=$t_edge to=$t_to
        end
        if tdd - t_edge > t_decide_d
          let t_decide_d = tdd - t_edge
        end
      end
    end
  end
  if near_l[k] > 0
    let td = 999
    let right = abs(al[i1] - el) + abs(bl[i1] - 1 + el)
    if right < 0.5
      if el > 0
        meas tran td when v(outa_l)=$half_a rise=1 from=$t_edge to=$t_to
      else
        meas tran td when v(outb_l)=$half_a rise=1 from=$t_edge to=$t_to
      end
    end
    if td - t_edge > t_decide
      let t_decide = td - t_edge
    end
    if prev_l > -1
      if abs(el - prev_l) > 0
        let tdd = 999
        if abs(dl[i1] - el) < 0.5
          meas tran tdd when v(outd_l)=$half_d cross=1 from=$t_edge to=$t_to
        end
        if tdd - t_edge > t_decide_d
          let t_decide_d = tdd - t_edge
        end
      end
    end
  end
  let prev_h = eh
  let prev_l = el
  let k = k + 1
end

* average the supply current over the twelve periods
let ih = 0
let il = 0
meas tran ih avg i(vvdda_h) from=2.2u to=4.6u
meas tran il avg i(vvdda_l) from=2.2u to=4.6u
let i_comp = -ih
if -il > i_comp
  let i_comp = -il
end

let decision_errors = errors
let t_decide_ns = t_decide * 1e9
let t_decide_d_ns = t_decide_d * 1e9
let i_comp_ua = i_comp * 1e6
echo "decision_errors = $&decision_errors"
echo "t_decide_ns = $&t_decide_ns"
echo "t_decide_d_ns = $&t_decide_d_ns"
echo "i_comp_ua = $&i_comp_ua"
.endc
.end
