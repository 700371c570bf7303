* SHA and MDAC testbench harness: supplies, references, bias, clocks, enables
* The including deck supplies the input common-mode source vcmin (node cmin).

* KLU factors the matrix faster than the default solver
.option klu

* supplies and references through their source impedance
vdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
.include refsource.inc
xlad vrefp vrefn taph tapl 0 ladder

* bias generator, running from the operating point on
vpdoff pdoff 0 0
xbias pdoff vdda biasok biasok_d ibs ibm ibch ibcl vdda vddd 0 bias

* VDDA-level clock at 55% duty, so the hold lasts 45% of the period
vclk clk0 0 pulse(0 {vdd} 0.2n 0.2n 0.2n 109.8n 200n)
rclk clk0 clk 100
vpd pd 0 0
xclk clk pd p1 p1_b p1e p1e_b p1d p1d_b p1x p1x_b p2 p2_b p2e p2e_b vdda 0 clkgen

* Enables of back-to-back conversions, each launched half a period ahead as the
* sequencer does. A conversion takes periods 0 to 9; period 0 starts at
* 0.2 us + k * 2 us: input sample in phi1 of period 0, residue samples and
* amplification in phi1 of periods 1 to 8, MDAC samples in phi2 of periods 0 to 7.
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

* near-full-scale differential input on the common mode of node cmin; a deck
* may alter both halves to step the input between conversions
vdiffp inp0 cmin pwl(0 0.475 1u 0.475)
vdiffn cmin inn0 pwl(0 0.475 1u 0.475)
rinp inp0 inp 100
rinn inn0 inn 100

* SHA, MDAC and comparators as in the converter
xsha inp inn moutp moutn soutp soutn soutp soutn stp stn stp stn scm scm vcm tapl ibs
+ sin sin_b sres sres_b p1x p1x_b p1e p1e_b p1 p1_b p2 p2_b vdda 0 sha
xmdac soutp soutn moutp moutn moutp moutn mtp mtn mtp mtn mcm mcm vcm vrefp vrefn tapl ibm
+ sms sms_b p2e p2e_b p2 p2_b p1 p1_b selp selp_b selz selz_b seln seln_b vdda 0 mdac
xcmph soutp soutn taph tapl clk cha cha_b chd ibch vdda vddd 0 comp
xcmpl soutp soutn tapl taph clk cla cla_b cld ibcl vdda vddd 0 comp
