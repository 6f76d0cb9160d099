* bias_source: the taps at code 16, the detector and replica taps into the X level, TAP1 into the 0.85 V meter
Vdd vdd 0 {vdd}
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 {vdd}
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
option rshunt=1e12
op
let det_ua = i(vdet) * 1e6
let rep_ua = i(vrep) * 1e6
let tap1_ua = i(vtap1) * 1e6
let tap2_ua = i(vtap2) * 1e6
let tap3_ua = i(vtap3) * 1e6
let vt_v = v(xdut.vt)
print det_ua rep_ua tap1_ua tap2_ua tap3_ua vt_v
.endc
.end
