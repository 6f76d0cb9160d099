* bias_source: detector tap at every trim code, its range and the steps between adjacent codes against the mid code
Vdd vdd 0 {vdd}
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 0
Xdut vdd 0 trim0 trim1 trim2 trim3 trim4 det rep tap1 tap2 tap3 bias_source

* X level: VDD less VSG of a diode-connected fan-out unit at the unit current, through an ideal buffer
Ix xref 0 17.5u
XMx xref xref vdd vdd sg13_lv_pmos w=40u l=2u ng=4
Ex xlevel 0 xref 0 1
Vdet det xlevel 0
Vrep rep xlevel 0
Vtap1 tap1 0 0.85
* TAP2 and TAP3 into diode-connected npn13G2 units
Vtap2 tap2 c2 0
Xq2 c2 c2 0 0 npn13G2 Nx=1 Ny=1 m=1
Vtap3 tap3 c3 0
Xq3 c3 c3 0 0 npn13G2 Nx=1 Ny=1 m=1

.control
* At the default reltol each reading may stop 0.1 % of the tap from its solution, a tenth of a step
option reltol=1e-5
option rshunt=1e12

* Every vector is made in const first, because each op opens a plot of its own
setplot const
let last = 31
let centre = 16
let high = @vdd[dc]
let tap = vector(last + 1)
let steps = vector(last)
let code = 0
let rest = 0
let level = 0
let reading = 0
let broken = 0

* Detector tap at every code. Bit k = 1 puts TRIM<k> at the rail and keeps segment k in the ladder.
while code <= last
  let rest = code
  foreach k 4 3 2 1 0
    let level = 0
    if rest >= 2^$k
      let level = high
      let rest = rest - 2^$k
    end
    alter vtrim$k dc = level
  end
  setplot const
  let reading = 0
  op
  let reading = i(vdet)
  if reading <= 0
    let broken = 1
  end
  let tap[code] = reading
  let code = code + 1
end

* A failed op leaves the reading at zero
if broken > 0
  echo Error: an operating point failed or the detector tap did not flow into the X level at some code
else
  * Steps as a share of the mid-code tap, as the ladder's own figures are read (1.74 % nominal)
  let mid = tap[centre]
  let range_down_pct = (1 - tap[0] / mid) * 100
  let range_up_pct = (tap[last] / mid - 1) * 100
  let code = 0
  while code < last
    let steps[code] = (tap[code + 1] - tap[code]) / mid * 100
    let code = code + 1
  end
  let step_max_pct = vecmax(steps)
  let step_min_pct = vecmin(steps)
  let mid_ua = mid * 1e6
  let low_ua = tap[0] * 1e6
  let high_ua = tap[last] * 1e6
  print range_down_pct range_up_pct step_max_pct step_min_pct
  print mid_ua low_ua high_ua
end
.endc
.end
