mdac closed-loop gain from two residues with d = 0, mdac level alone
.include cells/ota.spice
.include cells/tgate.spice
.include cells/ladder.spice
.include cells/bias.spice
.include cells/clkgen.spice
.include cells/swdrv.spice
.include cells/refdec.spice
.include cells/sha_net.spice
.include levels/sha.spice
.include levels/mdac.spice

* KLU factors the matrix faster than the default solver
.option klu

* supplies and references through their source impedance
vdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vvcm vcm0 0 1.5
rvcm vcm0 vcm 50
vvrefp vrefp0 0 2.0
rvrefp vrefp0 vrefp 50
vvrefn vrefn0 0 1.0
rvrefn vrefn0 vrefn 50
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

* enables held high and the decision held at d = 0 (H low, L high)
ven en 0 {vdd}
vh h 0 0
vl l 0 {vdd}
xdms en p2 p1 sms sms_b vdda 0 swdrv
xdamp en p1 p2 amp amp_b vdda 0 swdrv
xdres en p1d p2 sres sres_b vdda 0 swdrv
xdec h l amp selp selp_b selz selz_b seln seln_b vdda 0 refdec

* +0.24 V and then -0.24 V differential, changed while phi1 amplifies
vinp inp0 0 pwl(0 1.62 250n 1.62 250.2n 1.38)
vinn inn0 0 pwl(0 1.38 250n 1.38 250.2n 1.62)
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
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(inp) v(inn) v(p1e) v(p2e) v(vdda)
tran 0.2n 520n
wrdata gain.txt v(outp) v(outn) v(inp) v(inn) v(p1e) v(p2e) v(vdda)
.endc
.end
