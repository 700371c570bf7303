sha output common mode in back-to-back conversions stepping the input common mode
.param vicm=1.5
.include levels/sha.spice
.include levels/mdac.spice
.include benches/sha_harness.inc

* input common mode, one level per conversion, written by the control block
vcmin cmin 0 pwl(0 {vicm} 1u {vicm})
vcenter center 0 {vicm}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let centre = v(center)

* List the levels within 0.25 V of the point in 125 mV steps, inside 0.5 to
* 2.5 V, so that the five points together cover the range on a 125 mV grid.
* The list runs towards the nearer end of the range, and a point at either end
* adds a jump to the other end and back, as a multiplexed input makes.
let levels = vector(7)
let n = 0
let k = 0
while k lt 5
  if centre lt 1.5
    let x = centre + 0.25 - 0.125 * k
  else
    let x = centre - 0.25 + 0.125 * k
  end
  if x gt 0.4999 and x lt 2.5001
    let levels[n] = x
    let n = n + 1
  end
  let k = k + 1
end
if centre lt 0.5001 or centre gt 2.4999
  let levels[n] = 3 - centre
  let levels[n + 1] = centre
  let n = n + 2
end

* Step the level 1 us ahead of each conversion's sample; an unjudged conversion
* at the first level warms the loops up first.
let first = levels[0]
set wave = ( 0 $&first )
echo "point $&first" > points.txt
let c = 1
while c lt n
  let from = levels[c - 1]
  let to = levels[c]
  let t_from = 2u * (c + 1) - 800n
  let t_to = t_from + 10n
  set wave = ( $wave $&t_from $&from $&t_to $&to )
  echo "point $&to" >> points.txt
  let c = c + 1
end
alter @vcmin[pwl] = [ $wave ]

* run to the end of the last conversion's ninth hold
let t_stop = 200n + 2u * n + 1.81u
save v(soutp) v(soutn) v(inp) v(inn) v(vcm) v(p2e) v(sin) v(vdda)
* steps of at most 5 ns between clock edges, which keep their own short steps
tran 5n $&t_stop
wrdata sha_cm.txt v(soutp) v(soutn) v(inp) v(inn) v(vcm) v(p2e) v(sin) v(vdda)
.endc
.end
