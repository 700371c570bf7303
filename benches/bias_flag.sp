* Bias flag at the operating point

* supplies and power-down, as the PD level shifter drives them
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vpd pd_src 0 0
rpd pd_src pd 100
vpdb pdb_src 0 {vdd}
rpdb pdb_src pd_b 100

xdut pd pd_b biasok biasok_d ib1 ib2 ib3 ib4 vdda vddd 0 bias

* sink every output from VDDA - 0.9 V, the consumers' diode level
vo1 vdda ib1 0.9
vo2 vdda ib2 0.9
vo3 vdda ib3 0.9
vo4 vdda ib4 0.9

* Hold the detector node for the margin figure, and vn for the trip. Each
* probe stays open until its own analysis.
rhold xdut.det hold 1e15
vhold hold 0 0
rforce xdut.vn force 1e15
vforce force 0 0

* replica of xm1, which reads the core's unit current from vn
xrep rep xdut.vn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
vrep vdda rep 1.5

.control
set num_threads=1

* Preset every flag figure to a failing value, because a failed op keeps the
* vectors of the one before. The margin and the trip are printed only once
* measured, so a run without them fails their rows. Each op makes a new plot,
* so results are carried over in variables.
set flag_low = 1
set flag_pd_high = 1
set flag_absent_high = 1
set ib_ua = 0
set ib_min_ua = 0
set ok_run = 0
set okd_run = 0
let vdda_on = @vvdda[dc]
let vddd_on = @vvddd[dc]
set vdda_on = "$&vdda_on"
set vddd_on = "$&vddd_on"

* run with PD low
op
let ib = 1e6 * i(vo1)
let ib_min = ib
if 1e6 * i(vo2) < ib_min
  let ib_min = 1e6 * i(vo2)
end
if 1e6 * i(vo3) < ib_min
  let ib_min = 1e6 * i(vo3)
end
if 1e6 * i(vo4) < ib_min
  let ib_min = 1e6 * i(vo4)
end
let ok = v(biasok)
let okd = v(biasok_d)
let low = 1
if ok > 0.9 * $vdda_on
  if okd > 0.9 * $vddd_on
    let low = 0
  end
end
set ib_ua = "$&ib"
set ib_min_ua = "$&ib_min"
set ok_run = "$&ok"
set okd_run = "$&okd"
set flag_low = "$&low"
let dm = v(xdut.dm)
set dm_v = "$&dm"
let vn = v(xdut.vn)
let unit = i(vrep)
set vn_v = "$&vn"
set unit_final = "$&unit"

* power down
alter vpd dc = $vdda_on
alter vpdb dc = 0
op
let high = 1
if v(pd) > 0.9 * $vdda_on
  if v(biasok) < 0.1 * $vdda_on
    if v(biasok_d) < 0.1 * $vddd_on
      let high = 0
    end
  end
end
set flag_pd_high = "$&high"

* remove VDDA, and with it both PD levels
alter vvdda dc = 0
alter vpd dc = 0
op
let high = 1
if v(vdda) < 0.01
  if v(biasok_d) < 0.1 * $vddd_on
    let high = 0
  end
end
set flag_absent_high = "$&high"

* Hold det at the mirror's diode voltage, so that both PMOS see the same Vds,
* and take the current that it would have raised det with, in percent of the
* output current.
alter vvdda dc = $vdda_on
alter vpdb dc = $vdda_on
alter vhold dc = $dm_v
alter rhold = 1
op
if v(vdda) > 0.9 * $vdda_on
  let margin = 100 * i(vhold) / i(vo1)
  echo "flag_margin_pct = $&margin"
end

* Sweep vn with the detector free, and take the unit current at which detb
* falls through half VDDA, in percent of its final value.
alter rhold = 1e15
alter rforce = 1m
let lo = $vn_v - 0.2
let hi = $vn_v + 0.05
set lo = "$&lo"
set hi = "$&hi"
dc vforce $lo $hi 1m
let detb = v(xdut.detb)
let unit = i(vrep)
let half = $vdda_on / 2
let unit_trip = 0
meas dc unit_trip find unit when detb=half cross=last
if unit_trip > 0
  let trip = 100 * unit_trip / $unit_final
  echo "flag_trip_pct = $&trip"
end

echo "ib_ua = $ib_ua"
echo "ib_min_ua = $ib_min_ua"
echo "biasok_v = $ok_run"
echo "biasok_d_v = $okd_run"
echo "flag_low = $flag_low"
echo "flag_pd_high = $flag_pd_high"
echo "flag_absent_high = $flag_absent_high"
.endc
.end
