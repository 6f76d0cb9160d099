* bias_source: current drawn from the rail at code 16 less the five tap currents, at the corner's rail
Vdd vdd 0 {vdd}
Vsource vdd source 0
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 {vdd}
Xdut source 0 trim0 trim1 trim2 trim3 trim4 det rep tap1 tap2 tap3 bias_source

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
option rshunt=1e12
op
let drawn = 0
let least = 0
let taps = 0
let drawn = i(vsource)
let least = min(min(min(i(vdet), i(vrep)), min(i(vtap1), i(vtap2))), i(vtap3))
let taps = i(vdet) + i(vrep) + i(vtap1) + i(vtap2) + i(vtap3)

* A failed op leaves every reading at zero
if (least > 0) & (drawn > taps)
  let reference_ua = (drawn - taps) * 1e6
  let drawn_ua = drawn * 1e6
  let taps_ua = taps * 1e6
  print reference_ua drawn_ua taps_ua
else
  echo Error: no operating point that draws more from the rail than its taps deliver with each tap flowing out
end
.endc
.end
