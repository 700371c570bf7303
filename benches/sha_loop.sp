sha loop gain, broken at the CMFB output, the OTA input and the OTA output
.param vicm=1.5

.include levels/sha.spice
.include levels/mdac.spice

* Raise gmin from 1e-12 to 1e-10 S. With the drawn levels the reset
* configuration's operating point failed to converge after some hold sweeps,
* and this moves the margins by under 0.1 degree
* (doc/failures/loop-reset-operating-point.rst). With it KLU finds every
* operating point again (doc/failures/klu-loop-operating-point.rst).
.option gmin=1e-10 klu

* supplies and references through their source impedance
vdda vdda 0 {vdd}
vvcm vcm0 0 1.5
rvcm vcm0 vcm 50
vvrefp vrefp0 0 2.0
rvrefp vrefp0 vrefp 50
vvrefn vrefn0 0 1.0
rvrefn vrefn0 vrefn 50
xlad vrefp vrefn taph tapl 0 ladder

* bias generator, running
vpdoff pdoff 0 0
xbias pdoff vdda biasok biasok_d ibs ibm ibch ibcl vdda vddd 0 bias
vcenter center 0 {vicm}

* switch controls held at one configuration for each ac run
vsin sin 0 0
vsinb sin_b 0 {vdd}
vsres sres 0 0
vsresb sres_b 0 {vdd}
vp1x p1x 0 0
vp1xb p1x_b 0 {vdd}
vp1e p1e 0 0
vp1eb p1e_b 0 {vdd}
vp1 p1 0 0
vp1b p1_b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2_b 0 0

* input held at VCM through the source impedance
vinp inp0 0 1.5
rinp inp0 inp 100
vinn inn0 0 1.5
rinn inn0 inn 100

* SHA with its loop access pins on the injection points
xsha inp inn resp resn outp outn oap oan tpp tpn gp gn cmo cmi vcm tapl ibs
+ sin sin_b sres sres_b p1x p1x_b p1e p1e_b p1 p1_b p2 p2_b vdda 0 sha
vdp gp tpp dc 0 ac 0
vdn gn tpn dc 0 ac 0
idp 0 tpp dc 0 ac 0
idn 0 tpn dc 0 ac 0
vcmb cmi cmo dc 0 ac 0
icmb 0 cmo dc 0 ac 0
vcop outp oap dc 0 ac 0
vcon outn oan dc 0 ac 0
icop 0 oap dc 0 ac 0
icon 0 oan dc 0 ac 0

* The CM sense node is refreshed only in reset; in this held configuration
* its DC level comes through 1 Gohm from each output, which acts below 2 kHz.
rdcp xsha.xota.sx outp 1e9
rdcn xsha.xota.sx outn 1e9

* DC path that sets the OTA input CM in hold, open above 1 kHz, cut in reset
vshp shp outn 0
vshn shn outp 0
lbp shp rbp 1e9
lbn shn rbn 1e9
rbp rbp tpp 1
rbn rbn tpn 1

* next stage: the MDAC sampling the held output, and both comparators
xmdac outp outn moutp moutn moutp moutn mtp mtn mtp mtn mcm mcm vcm vrefp vrefn tapl ibm
+ p2 p2_b p2 p2_b p2 p2_b p1 p1_b 0 vdda 0 vdda 0 vdda vdda 0 mdac
xcmph outp outn taph tapl 0 cha chab chd ibch vdda vddd 0 comp
xcmpl outp outn tapl taph 0 cla clab cld ibcl vdda vddd 0 comp
vvddd vddd 0 {vddd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
op
let vc = v(center)
let vd = v(vdda)
set centre = "$&vc"
set vddv = "$&vd"
save v(tpp) v(tpn) v(gp) v(gn) i(vdp) i(vdn) v(cmo) v(cmi) i(vcmb) v(oap) v(oan) v(outp) v(outn) i(vcop) i(vcon)
foreach offset -0.25 -0.225 -0.2 -0.175 -0.15 -0.125 -0.1 -0.075 -0.05 -0.025 0 0.025 0.05 0.075 0.1 0.125 0.15 0.175 0.2 0.225 0.25
  let vx = $centre + $offset
  if vx > 0.4999
    if vx < 2.5001
      let sh = vx - 1.5
      alter vshp dc = $&sh
      alter vshn dc = $&sh
      echo "point $&vx" >> points.txt

* hold, differential break at the OTA input
      alter vdp acmag = 0.5
      alter vdn acmag = 0.5
      alter vdn acphase = 180
      ac dec 10 1e4 3e9
      wrdata hold_dm_v.txt v(tpp) v(tpn) v(gp) v(gn)
      alter vdp acmag = 0
      alter vdn acmag = 0
      alter idp acmag = 0.5
      alter idn acmag = 0.5
      alter idn acphase = 180
      ac dec 10 1e4 3e9
      wrdata hold_dm_i.txt i(vdp) i(vdn)
      alter idp acmag = 0
      alter idn acmag = 0

* hold, CM break at the CMFB output
      alter vcmb acmag = 1
      ac dec 10 1e4 3e9
      wrdata hold_cmfb_v.txt v(cmo) v(cmi)
      alter vcmb acmag = 0
      alter icmb acmag = 1
      ac dec 10 1e4 3e9
      wrdata hold_cmfb_i.txt i(vcmb)
      alter icmb acmag = 0

* hold, CM break at the OTA output
      alter vcop acmag = 1
      alter vcon acmag = 1
      ac dec 10 1e4 3e9
      wrdata hold_cmout_v.txt v(oap) v(oan) v(outp) v(outn)
      alter vcop acmag = 0
      alter vcon acmag = 0
      alter icop acmag = 1
      alter icon acmag = 1
      ac dec 10 1e4 3e9
      wrdata hold_cmout_i.txt i(vcop) i(vcon)
      alter icop acmag = 0
      alter icon acmag = 0
    end
  end
end

* reset: outputs shorted, top plates at VCM, input sampled
alter rbp = 1e15
alter rbn = 1e15
alter vp2 dc = 0
alter vp2b dc = $vddv
alter vp1 dc = $vddv
alter vp1b dc = 0
alter vp1e dc = $vddv
alter vp1eb dc = 0
alter vsin dc = $vddv
alter vsinb dc = 0
alter vcmb acmag = 1
ac dec 10 1e4 3e9
wrdata reset_cmfb_v.txt v(cmo) v(cmi)
alter vcmb acmag = 0
alter icmb acmag = 1
ac dec 10 1e4 3e9
wrdata reset_cmfb_i.txt i(vcmb)
alter icmb acmag = 0
alter vcop acmag = 1
alter vcon acmag = 1
ac dec 10 1e4 3e9
wrdata reset_cmout_v.txt v(oap) v(oan) v(outp) v(outn)
alter vcop acmag = 0
alter vcon acmag = 0
alter icop acmag = 1
alter icon acmag = 1
ac dec 10 1e4 3e9
wrdata reset_cmout_i.txt i(vcop) i(vcon)
.endc
.end
