Comparator offset at both thresholds, by bisection on a DC input, and decision time
.include cells/bias.spice

* supplies, and the bias generator, which starts in the operating point
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
rpdb vdda pd_b 100
rpd pd 0 100
xbias pd pd_b biasok biasok_d ib_h ib_l ib3 ib4 vdda vddd 0 bias
xc3 ib3 ib3 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc4 ib4 ib4 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ladder taps at 1.5 V +- Vref/4
vtaph taph_src 0 1.625
rtaph taph_src taph 100
vtapl tapl_src 0 1.375
rtapl tapl_src tapl 100

* each comparator's input, moved by the search, at 1.5 V common mode
vinp_h inp_h_src 0 1.5
rinp_h inp_h_src inp_h 100
vinn_h inn_h_src 0 1.5
rinn_h inn_h_src inn_h 100
vinp_l inp_l_src 0 1.5
rinp_l inp_l_src inp_l 100
vinn_l inn_l_src 0 1.5
rinn_l inn_l_src inn_l 100

* clock low through the operating point, rising at 10 ns
vclk clk_src 0 pulse(0 {vdd} 10n 0.2n 0.2n 100n 200n)
rclk clk_src clk 100

* comparator H at +Vref/4 and L at -Vref/4, loaded as in the core
xh inp_h inn_h taph tapl clk outa_h outb_h outd_h ib_h vdda vddd 0 comp
xl inp_l inn_l tapl taph clk outa_l outb_l outd_l ib_l vdda vddd 0 comp
couta_h outa_h 0 20f
coutb_h outb_h 0 20f
coutd_h outd_h 0 10f
couta_l outa_l 0 20f
coutb_l outb_l 0 20f
coutd_l outd_l 0 10f

* Preset the output latches. Left to the operating point they sit at their
* metastable point and resolve in the first nanoseconds, and the step of q1
* and q1b reaches x and y, which take some 20 ns to settle.
.ic v(xh.q1)=0 v(xh.q1b)={vdd} v(xl.q1)=0 v(xl.q1b)={vdd}

.control
set num_threads=1
save v(outa_h) v(outb_h) v(outa_l) v(outb_l) v(vdda)

* Bisect each threshold over 0.3 V either side of its nominal value, to
* 1.2 mV at most. Every step starts from a fresh operating point, so no decision
* remembers the one before, and is read 5 ns after the clock edge.
let t_decide = 0
let lo_h = 0.25 - 0.3
let hi_h = 0.25 + 0.3
let lo_l = -0.25 - 0.3
let hi_l = -0.25 + 0.3
let k = 0
while k < 10
  let vd_h = (lo_h + hi_h) / 2
  let vd_l = (lo_l + hi_l) / 2
  let vp = 1.5 + vd_h / 2
  let vn = 1.5 - vd_h / 2
  alter vinp_h dc = $&vp
  alter vinn_h dc = $&vn
  let vp = 1.5 + vd_l / 2
  let vn = 1.5 - vd_l / 2
  alter vinp_l dc = $&vp
  alter vinn_l dc = $&vn
  tran 0.05n 15n
  let last = length(v(outa_h)) - 1
  let ah = v(outa_h)[last]
  let bh = v(outb_h)[last]
  let al = v(outa_l)[last]
  let bl = v(outb_l)[last]
  echo "step h $&vd_h $&ah $&bh"
  echo "step l $&vd_l $&al $&bl"
  if ah > bh
    let hi_h = vd_h
  else
    let lo_h = vd_h
  end
  if al > bl
    let hi_l = vd_l
  else
    let lo_l = vd_l
  end
  let k = k + 1
end

* Time each decision 5 mV beyond the threshold just found, on either side,
* from the clock's 50 % point to the rising output at half VDDA.
foreach side 1 -1
  let vd_h = (lo_h + hi_h) / 2 + $side * 0.005
  let vd_l = (lo_l + hi_l) / 2 + $side * 0.005
  let vp = 1.5 + vd_h / 2
  let vn = 1.5 - vd_h / 2
  alter vinp_h dc = $&vp
  alter vinn_h dc = $&vn
  let vp = 1.5 + vd_l / 2
  let vn = 1.5 - vd_l / 2
  alter vinp_l dc = $&vp
  alter vinn_l dc = $&vn
  tran 0.05n 15n
  let va = v(vdda)
  let half = va[0] / 2
  set half = "$&half"
  if $side > 0
    meas tran td_h when v(outa_h)=$half rise=1 from=10n
    meas tran td_l when v(outa_l)=$half rise=1 from=10n
  else
    meas tran td_h when v(outb_h)=$half rise=1 from=10n
    meas tran td_l when v(outb_l)=$half rise=1 from=10n
  end
  let t_decide = max(t_decide, max(td_h, td_l) - 10.1n)
end
let t_decide_ns = t_decide * 1e9
echo "t_decide_ns = $&t_decide_ns"
.endc
.end
