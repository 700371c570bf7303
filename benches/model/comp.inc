* Both comparators' preamps swept across their thresholds, latch held in reset
* The latch's own offset, under 3 mV at the input, is left out.

vclk clk 0 0

* SHA output at 1.5 V common mode
vdiff diff 0 0
einp soutp 0 vol='1.5 + 0.5*v(diff)'
einn soutn 0 vol='1.5 - 0.5*v(diff)'
xcmph soutp soutn taph tapl clk cha cha_b chd ibch vdda vddd 0 comp
xcmpl soutp soutn tapl taph clk cla cla_b cld ibcl vdda vddd 0 comp

.control
set num_threads=1
* Sweep in 5 mV steps. Some mismatch samples need gmin stepping at every
* point, and the preamps are linear over a step, so the interpolated
* thresholds move by about 1 uV against 0.5 mV steps.
dc vdiff -0.45 0.45 5m
set wr_singlescale
set wr_vecnames
wrdata comp.txt v(xcmph.x) v(xcmph.y) v(xcmpl.x) v(xcmpl.y)
.endc
