mdac settling after a 2 V differential input step, loaded by the SHA sampling the residue
.include levels/sha.spice
.include levels/mdac.spice

* supplies and references through their source impedance
vdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
.include benches/refsource.inc
xlad vrefp vrefn taph tapl 0 ladder

* bias generator, running
vpdoff pdoff 0 0
xbias pdoff vdda biasok biasok_d ibs ibm vdda vdda vdda vddd 0 bias

* VDDA-level clock with real edges: phi2 samples, phi1 amplifies; the first
* phi1 loads the switch-driver latches
vclk clk0 0 pulse(0 {vdd} 0.2n 0.2n 0.2n 99.6n 200n)
rclk clk0 clk 100
vpd pd 0 0
xclk clk pd p1 p1_b p1e p1e_b p1d p1d_b p1x p1x_b p2 p2_b p2e p2e_b vdda 0 clkgen

* enables held high; decisions -1 then +1, changed while phi2 samples
ven en 0 {vdd}
vh h0 0 pwl(0 0 350n 0 350.2n {vdd})
rh h0 h 100
vl l0 0 pwl(0 0 350n 0 350.2n {vdd})
rl l0 l 100
xdms en p2 p1 sms sms_b vdda 0 swdrv
xdamp en p1 p2 amp amp_b vdda 0 swdrv
xdres en p1d p2 sres sres_b vdda 0 swdrv
xdec h l amp selp selp_b selz selz_b seln seln_b vdda 0 refdec

* input steps from -1 V to +1 V differential between the two samples
vinp inp0 0 pwl(0 1.0 250n 1.0 250.2n 2.0)
vinn inn0 0 pwl(0 2.0 250n 2.0 250.2n 1.0)
rinp inp0 inp 100
rinn inn0 inn 100

* MDAC, its loops closed
xmdac inp inn outp outn outp outn tpp tpn tpp tpn cm cm vcm vrefp vrefn tapl ibm
+ sms sms_b p2e p2e_b p2 p2_b p1 p1_b selp selp_b selz selz_b seln seln_b vdda 0 mdac

* next stage: the SHA sampling the residue after its VCM tie
vlow low 0 0
xsha inp inn outp outn soutp soutn soutp soutn stp stn stp stn scm scm vcm tapl ibs
+ low vdda sres sres_b p1x p1x_b p1e p1e_b p1 p1_b p2 p2_b vdda 0 sha

.control
set num_threads=1
save v(outp) v(outn) v(p1) v(p1e) v(vdda)
tran 0.1n 520n
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(outp) v(outn) v(p1) v(p1e) v(vdda)
.endc
.end
