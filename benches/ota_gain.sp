ota DC gain in hold, at rest and with a full-scale output
.param vicm=1.5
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

* OTA in hold with unity DC feedback through a differential source in each leg
xota inp inn outp outn senp senn cm cm low vdda vcm tap ibs vdda 0 ota
vlow low 0 0
vcenter center 0 {vicm}
vshp inp xp 0
vshn inn xn 0
vdp xp outn 0
vdn xn outp 0
rsp senp outp 1
rsn senn outn 1

* The sense node floats in hold; 1 Gohm from each output gives it its DC level.
rdcp xota.sx outp 1e9
rdcn xota.sx outn 1e9

.control
set num_threads=1
op
let sh = v(center) - 1.5
alter vshp dc = $&sh
alter vshn dc = $&sh

* Step the differential drive 10 mV around 0 V and around 1 V of output; the
* gain is the output step over the input step that the loop leaves.
foreach level 0 0.5
  let up = $level + 0.005
  let down = -$level - 0.005
  alter vdp dc = $&up
  alter vdn dc = $&down
  op
  let vid = v(inp) - v(inn)
  let vod = v(outp) - v(outn)
  set first = "$&vid $&vod"
  let up = $level - 0.005
  let down = 0.005 - $level
  alter vdp dc = $&up
  alter vdn dc = $&down
  op
  let vid = v(inp) - v(inn)
  let vod = v(outp) - v(outn)
  echo "step $level $first $&vid $&vod" >> gain.txt
end
.endc
.end
