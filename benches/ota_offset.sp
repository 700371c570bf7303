ota input-referred offset in the SHA hold configuration
.param vicm=1.5
.include cells/tgate.spice
.include cells/ladder.spice
.include cells/bias.spice
.include cells/comp.spice
.include cells/sha_net.spice
.include cells/mdac_net.spice
.include levels/sha.spice
.include levels/mdac.spice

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
xbias pdoff vdda biasok biasok_d ibs ibm ibch ibcl vdda vddd 0 bias

* hold: feedback switches closed, every other switch open
vlow low 0 0
vp2 p2 0 {vdd}
vinp inp0 0 1.5
rinp inp0 inp 100
vinn inn0 0 1.5
rinn inn0 inn 100
xsha inp inn resp resn outp outn outp outn tpp tpn tpp tpn cm cm vcm tapl ibs
+ low vdda low vdda low vdda low vdda low vdda p2 low vdda 0 sha

* The CM sense node is refreshed only in reset; in this held configuration
* its DC level comes through 1 Gohm from each output, which acts below 2 kHz.
rdcp xsha.xota.sx outp 1e9
rdcn xsha.xota.sx outn 1e9

* DC feedback that sets the OTA input CM to vicm; the capacitors carry no DC
vshp tpp outn {vicm-1.5}
vshn tpn outp {vicm-1.5}

* next stage: the MDAC sampling the held output, and both comparators
xmdac outp outn moutp moutn moutp moutn mtp mtn mtp mtn mcm mcm vcm vrefp vrefn tapl ibm
+ p2 low p2 low p2 low low vdda low vdda low vdda low vdda vdda 0 mdac
xcmph outp outn taph tapl 0 cha chab chd ibch vdda vddd 0 comp
xcmpl outp outn tapl taph 0 cla clab cld ibcl vdda vddd 0 comp

.control
set num_threads=1
op
let vos = 1000 * (v(tpn) - v(tpp))
let ocm = (v(outp) + v(outn)) / 2
echo "vos_mv = $&vos"
echo "ocm_v = $&ocm"
.endc
.end
