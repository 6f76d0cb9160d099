* trim_ladder_4b: string resistance at every code, trim range, steps and shorting paths
.param itrim = 5u

Vdd vdd 0 {vdd}
I1 vdd top {itrim}
Vg0 g0 0 0
Vg1 g1 0 0
Vg2 g2 0 0
Vg3 g3 0 0
Xdut top g0 g1 g2 g3 0 trim_ladder_4b

.control
* Every vector is made in const first, because each op opens a plot of its own
setplot const
let base = 20
let last = 15
let centre = 8
let high = @vdd[dc]
let itrim = @i1[dc]
let rt = vector(last + 1)
let steps = vector(last)
let x = vector(4)
let code = 0
let rest = 0
let gate = 0
let value = 0
let broken = 0

* Resistance at every code. Bit k = 1 keeps segment k in the string, so its gate is low.
while code <= last
  let rest = code
  foreach k 3 2 1 0
    let gate = high
    if rest >= 2^$k
      let gate = 0
      let rest = rest - 2^$k
    end
    alter vg$k dc = gate
  end
  let value = 0
  op
  let value = v(top) / itrim
  if value <= 0 or value * itrim >= high
    let broken = 1
  end
  let rt[code] = value
  let code = code + 1
end

* A failed op leaves value at zero. An open string reads the same at every code.
if rt[last] <= rt[0]
  let broken = 1
end

if broken > 0
  echo Error: TOP left the range 0 V to VDD at some code, or R_T at the top code is not above code 0
else
  let mid = rt[centre]
  let unit_ohm = rt[last] / (base + last)
  let mid_kohm = mid / 1000
  let range_down_pct = (mid - rt[0]) / mid * 100
  let range_up_pct = (rt[last] - mid) / mid * 100

  let code = 0
  while code < last
    let steps[code] = (rt[code + 1] - rt[code]) / mid * 100
    let code = code + 1
  end
  let step_max_pct = vecmax(steps)
  let step_min_pct = vecmin(steps)

  * Share of each segment left by its shorting path, from the top code down by the segment's weight
  foreach k 0 1 2 3
    let x[$k] = (1 - (rt[last] - rt[last - 2^$k]) / (2^$k * unit_ohm)) * 100
  end
  let x0_pct = x[0]
  let x1_pct = x[1]
  let x2_pct = x[2]
  let x3_pct = x[3]
  let x_max_pct = vecmax(x)

  print range_down_pct range_up_pct step_max_pct step_min_pct
  print x0_pct x1_pct x2_pct x3_pct x_max_pct
  print mid_kohm unit_ohm
end
.endc
.end
