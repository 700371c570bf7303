* SHA, MDAC and comparators converting three DC levels, for the model's fit
* The including deck gives the levels x1, x2 and x3 (differential volts).

* KLU is left out here: with the bond wires it took four times the default solver's time at ff
* (doc/simulation_cost.rst)

* VDDA-level clock at 50% duty, rising edges at 0.2 ns + k * 200 ns
vclk clk0 0 pulse(0 {vdd} 0.2n 0.2n 0.2n 99.8n 200n)
rclk clk0 clk 100
vpd pd 0 0
xclk clk pd p1 p1_b p1e p1e_b p1d p1d_b p1x p1x_b p2 p2_b p2e p2e_b vdda 0 clkgen

* Enables of back-to-back conversions, launched half a period ahead as the
* sequencer does; period 0 of conversion k starts at 0.2 us + k * 2 us
vein ein0 0 pulse(0 {vdd} 110n 0.2n 0.2n 199.8n 2u)
vres eres0 0 pulse(0 {vdd} 310n 0.2n 0.2n 1599.8n 2u)
vms ems0 0 pulse(0 {vdd} 200n 0.2n 0.2n 1599.8n 2u)
rein ein0 ein 100
rres eres0 eres 100
rms ems0 ems 100
xdin ein p1d p2 sin sin_b vdda 0 swdrv
xdres eres p1d p2 sres sres_b vdda 0 swdrv
xdamp eres p1 p2 amp amp_b vdda 0 swdrv
xdms ems p2 p1 sms sms_b vdda 0 swdrv
xdec cha cla amp selp selp_b selz selz_b seln seln_b vdda 0 refdec

* input levels at 1.5 V common mode, each changed in phi2 of period 2
vdiff diff 0 pwl(0 {x1} 0.7u {x1} 0.701u {x2} 2.7u {x2} 2.701u {x3})
einp inp0 0 vol='1.5 + 0.5*v(diff)'
einn inn0 0 vol='1.5 - 0.5*v(diff)'
rinp inp0 inp 100
rinn inn0 inn 100

* SHA, MDAC and comparators as in the converter
xsha inp inn moutp moutn soutp soutn soutp soutn stp stn stp stn scm scm vcm tapl ibs
+ sin sin_b sres sres_b p1x p1x_b p1e p1e_b p1 p1_b p2 p2_b vdda 0 sha
xmdac soutp soutn moutp moutn moutp moutn mtp mtn mtp mtn mcm mcm vcm vrefp vrefn tapl ibm
+ sms sms_b p2e p2e_b p2 p2_b p1 p1_b selp selp_b selz selz_b seln seln_b vdda 0 mdac
xcmph soutp soutn taph tapl clk cha cha_b chd ibch vdda vddd 0 comp
xcmpl soutp soutn tapl taph clk cla cla_b cld ibcl vdda vddd 0 comp

.control
set num_threads=1
save v(soutp) v(soutn) v(moutp) v(moutn) v(inp) v(inn) v(clk) v(p1) v(p2) v(p1e) v(p2e) v(cha) v(cla) v(vdda)
tran 5n 6.2u
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(soutp) v(soutn) v(moutp) v(moutn) v(inp) v(inn) v(clk) v(p1) v(p2) v(p1e) v(p2e) v(cha) v(cla) v(vdda)
.endc
