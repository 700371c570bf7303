sha output common mode in back-to-back conversions stepping the input common mode and sign
.param vicm=1.5
.include levels/sha.spice
.include levels/mdac.spice
.include benches/sha_harness.inc

* input common mode, one level per conversion, written by the control block
vcmin cmin 0 pwl(0 {vicm} 1u {vicm})
vcenter center 0 {vicm}

* Step the input CM by 250 mV at the corners and by 125 mV at the crossings,
* where the row is closest to its limit.
.param cm_step=0.25
vgrid grid 0 {cm_step}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let centre = v(center)

* List the levels from 0.25 V below the point to 0.125 V above it in steps of
* cm_step, inside 0.5 to 2.5 V, so that the five points together cover the
* range on one grid once. The list runs towards the nearer end of the range.
let step = v(grid)
let levels = vector(4)
let n = 0
let x = centre - 0.25
while x lt centre + 0.1251
  if x gt 0.4999 and x lt 2.5001
    let levels[n] = x
    let n = n + 1
  end
  let x = x + step
end
if centre lt 1.5
  let k = 0
  while k lt n / 2
    let low = levels[k]
    let levels[k] = levels[n - 1 - k]
    let levels[n - 1 - k] = low
    let k = k + 1
  end
end

* Convert each level twice, at +0.985 V and then -0.985 V differential. A point
* at either end adds the jumps to the other end and back that a multiplexed
* input makes, with both signs on each side of the jump.
let full = 0.985
let cms = vector(12)
let diffs = vector(12)
let m = 0
let k = 0
while k lt n
  let cms[m] = levels[k]
  let diffs[m] = full
  let cms[m + 1] = levels[k]
  let diffs[m + 1] = -full
  let m = m + 2
  let k = k + 1
end
if centre lt 0.5001 or centre gt 2.4999
  let cms[m] = 3 - centre
  let diffs[m] = full
  let cms[m + 1] = centre
  let diffs[m + 1] = -full
  let cms[m + 2] = 3 - centre
  let diffs[m + 2] = -full
  let cms[m + 3] = centre
  let diffs[m + 3] = full
  let m = m + 4
end

* Step the level and the input 1 us ahead of each conversion's sample; an
* unjudged conversion at the first level and input warms the loops up first.
let first = cms[0]
let half = diffs[0] / 2
set wave = ( 0 $&first )
set halves = ( 0 $&half )
let d = diffs[0]
echo "point $&first $&d" > points.txt
let c = 1
while c lt m
  let from = cms[c - 1]
  let to = cms[c]
  let half_from = diffs[c - 1] / 2
  let half_to = diffs[c] / 2
  let t_from = 2u * (c + 1) - 800n
  let t_to = t_from + 10n
  set wave = ( $wave $&t_from $&from $&t_to $&to )
  set halves = ( $halves $&t_from $&half_from $&t_to $&half_to )
  let d = diffs[c]
  echo "point $&to $&d" >> points.txt
  let c = c + 1
end
alter @vcmin[pwl] = [ $wave ]
alter @vdiffp[pwl] = [ $halves ]
alter @vdiffn[pwl] = [ $halves ]

* run to the end of the last conversion's ninth hold
let t_stop = 200n + 2u * m + 1.81u
save v(soutp) v(soutn) v(inp) v(inn) v(vcm) v(p2e) v(sin) v(vdda)
* steps of at most 5 ns between clock edges, which keep their own short steps
tran 5n $&t_stop
wrdata sha_cm.txt v(soutp) v(soutn) v(inp) v(inn) v(vcm) v(p2e) v(sin) v(vdda)
.endc
.end
