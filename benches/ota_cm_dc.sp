ota CM feed-forward against input CM, DC, hold configuration
.param probe=0
.include cells/bias.spice

* supplies and references through their source impedance
vdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vvcm vcm0 0 1.5
rvcm vcm0 vcm 50
vtap tap 0 1.375

* bias generator, running
vpdoff pdoff 0 0
xbias pdoff vdda biasok biasok_d ibs ibm ibch ibcl vdda vddd 0 bias

* OTA in hold with unity DC feedback; the shift sources set its input CM
xota inp inn outp outn senp senn cm cm low vdda vcm tap ibs vdda 0 ota
vlow low 0 0
vshp inp outn 0
vshn inn outp 0
rsp senp outp 1
rsn senn outn 1

* sense node: through 1 Gohm from each output as in hold, or forced
rdcp xota.sx outp 1e9
rdcn xota.sx outn 1e9
vsxf sxf 0 1.5
rsxf xota.sx sxf 1e12

* trim integrator output: free, or held at its null
vvtf vtf 0 1.5
rvtf xota.vt vtf 1e12

* outputs: free, or held at VCM to read the current the sinks miss
vof of 0 dc 1.5 ac 0
rofp outp ofp 1e12
rofn outn ofn 1e12
vmp ofp of 0
vmn ofn of 0

* nonzero to print the sinks' and pairs' currents, on the schematic only
vprobe probeflag 0 {probe}

.control
set num_threads=1

* find the trim integrator's null at an input CM of 1.5 V, then hold it there
op
let vt0 = v(xota.vt)
let pf = v(probeflag)
set probing = "$&pf"
if $probing > 0.5
  save all @m.xota.xmnb1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xota.xmnb2.msky130_fd_pr__nfet_g5v0d10v5[id]
  save @m.xota.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xota.xmn1.msky130_fd_pr__nfet_g5v0d10v5[id]
end
alter vvtf dc = $&vt0
alter rvtf = 1
echo "null vt = $&vt0"

* share of the output CM that reaches the floating sense node in hold
alter rofp = 1
alter rofn = 1
alter vof acmag = 1
ac lin 1 1e6 1e6
let share = mag(v(xota.sx))
echo "divider $&share" >> cm_dc.txt
alter vof acmag = 0
alter rofp = 1e12
alter rofn = 1e12

foreach shift -1.0 -0.9 -0.8 -0.7 -0.6 -0.5 -0.4 -0.3 -0.2 -0.1 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0
  alter vshp dc = $shift
  alter vshn dc = $shift

  * fast loop alone: DC error of the output CM
  alter rsxf = 1e12
  alter rofp = 1e12
  alter rofn = 1e12
  op
  let icm = (v(inp) + v(inn)) / 2
  let err = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
  set closed = "$&icm $&err"
  set cmin = "$&icm"

  * loop opened at the sense node, outputs held at VCM: current the sinks miss
  alter rsxf = 1
  alter rofp = 1
  alter rofn = 1
  alter vsxf dc = 1.5
  op
  let miss = 1e6 * (i(vmp) + i(vmn))
  set missed = "$&miss"
  if $probing > 0.5
    let supply = 1e6 * (@m.xota.xmnb1.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xota.xmnb2.msky130_fd_pr__nfet_g5v0d10v5[id])
    let need = supply + miss
    let ppair = 2e6 * @m.xota.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id]
    let npair = 2e6 * @m.xota.xmn1.msky130_fd_pr__nfet_g5v0d10v5[id]
    echo "currents $cmin $&need $&supply $&miss $&ppair $&npair" >> cm_currents.txt
  end

  * sense node 10 mV up: the CM transconductance
  alter vsxf dc = 1.51
  op
  let gcm = ($missed - 1e6 * (i(vmp) + i(vmn))) / 10
  alter vsxf dc = 1.5
  echo "sweep $closed $missed $&gcm" >> cm_dc.txt
end
.endc
.end
