* bias_source: largest change of the detector tap over a rail from 0.9 to 1.1 times the corner's against the tap at the corner's rail, code 16 held
Vscale scale 0 1
Edd vdd 0 scale 0 {vdd}
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 vdd 0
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
* Each point may stop up to reltol from its solution. At the default 1e-3 that is up to 0.1 % of the tap,
* a fifteenth of the line budget, so the sweep runs at 1e-5.
option reltol=1e-5
option rshunt=1e12
* Steps of 0.25 % of the rail (3 mV at 1.2 V), so the corner's rail is a point of the sweep
dc vscale 0.9 1.1 0.0025
let reference = 0
let factor = v(scale)
let current = i(vdet)
if length(current) = 81
  let k = 0
  while k < 81
    if abs(factor[k] - 1) < 1e-9
      let reference = current[k]
    end
    let k = k + 1
  end
end

* A sweep cut short or without its point at the corner's rail prints no figure
if reference > 0
  let change = (current / reference - 1) * 100
  let change_pct = vecmax(abs(change))
  let change_high_pct = vecmax(change)
  let change_low_pct = vecmin(change)
  let tap_ua = reference * 1e6
  print change_pct change_high_pct change_low_pct tap_ua
else
  echo Error: the sweep from 0.9 to 1.1 times the rail did not finish with a positive detector tap at the rail
end
.endc
.end
