* bias_source: OTA2 loop opened between v_to_i's AMP and GATE, Middlebrook's double injection on two copies of the chain at code 16
Vdd vdd 0 {vdd}

* Ladder gates at code 16: G<k> high shorts segment k
Vg0 g0 0 {vdd}
Vg1 g1 0 {vdd}
Vg2 g2 0 {vdd}
Vg3 g3 0 {vdd}
Vg4 g4 0 0

* X level: VDD less VSG of a diode-connected fan-out unit at the unit current, through an ideal buffer
Ix xref 0 17.5u
XMx xref xref vdd vdd sg13_lv_pmos w=40u l=2u ng=4
Ex xlevel 0 xref 0 1
Vmeter meter 0 0.85

* The closed cell, whose operating point both copies must share
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 {vdd}
Xdut vdd 0 trim0 trim1 trim2 trim3 trim4 det rep tap1 tap2 tap3 bias_source
Vdet det xlevel 0
Vrep rep xlevel 0
Vtap1 tap1 meter 0
Vtap2 tap2 c2 0
Xq2 c2 c2 0 0 npn13G2 Nx=1 Ny=1 m=1
Vtap3 tap3 c3 0
Xq3 c3 c3 0 0 npn13G2 Nx=1 Ny=1 m=1

* Each copy has its own core, because two copies on one core couple through its gate line
* Copy 1, voltage injection
Xcore1 vdd 0 vt1 gc1 gc1 0 reference_core
Xladder1 vt1 g0 g1 g2 g3 g4 0 trim_ladder_5b
Xv2i1 vdd 0 vt1 gc1 amp1 gate1 gl1 v_to_i
Vp1 gate1 amp1 dc 0 ac 1
Xfanout1 gl1 gl1 det1 rep1 tap11 tap21 tap31 vdd pmos_mirror_fanout_l2
Vdet1 det1 xlevel 0
Vrep1 rep1 xlevel 0
Vtap11 tap11 meter 0
Vtap21 tap21 c21 0
Xq21 c21 c21 0 0 npn13G2 Nx=1 Ny=1 m=1
Vtap31 tap31 c31 0
Xq31 c31 c31 0 0 npn13G2 Nx=1 Ny=1 m=1

* Copy 2, current injection into the follower's gate
Xcore2 vdd 0 vt2 gc2 gc2 0 reference_core
Xladder2 vt2 g0 g1 g2 g3 g4 0 trim_ladder_5b
Xv2i2 vdd 0 vt2 gc2 amp2 gate2 gl2 v_to_i
Vp2 gate2 amp2 0
Ip2 0 gate2 dc 0 ac 1
Xfanout2 gl2 gl2 det2 rep2 tap12 tap22 tap32 vdd pmos_mirror_fanout_l2
Vdet2 det2 xlevel 0
Vrep2 rep2 xlevel 0
Vtap12 tap12 meter 0
Vtap22 tap22 c22 0
Xq22 c22 c22 0 0 npn13G2 Nx=1 Ny=1 m=1
Vtap32 tap32 c32 0
Xq32 c32 c32 0 0 npn13G2 Nx=1 Ny=1 m=1

.control
* The cell's detector tap within 70 uA +-25 %, and each copy's within 0.1 % of the cell's
option rshunt=1e12
op
let tap_ua = 0
let copy1_ua = 0
let copy2_ua = 0
let tap_ua = i(vdet) * 1e6
let copy1_ua = i(vdet1) * 1e6
let copy2_ua = i(vdet2) * 1e6
set op_plot = $curplot
if (tap_ua < 52.5) | (tap_ua > 87.5)
  set false_state = 1
else
  if (abs(copy1_ua / tap_ua - 1) > 1e-3) | (abs(copy2_ua / tap_ua - 1) > 1e-3)
    set apart = 1
  end
end

ac dec 100 1 1g

* Tv and Ti, then the loop gain without the loading of either side
let tv = -v(amp1) / v(gate1)
let ti = i(vp2) / (1 - i(vp2))
let loop = (tv * ti - 1) / (tv + ti + 2)
let gain = mag(loop)
let phase = cph(loop) * 180 / pi
let hertz = real(frequency)
let count = length(gain)
let dc_gain_db = 20 * log10(gain[0])

* Crossings of unity gain
let above = gain ge 1
let crossings = 0
let index = 1
let last = 0
while index < count
  if above[index] ne above[index - 1]
    let crossings = crossings + 1
    let last = index
  end
  let index = index + 1
end

* A loop in negative feedback starts near 0 degrees, and one in positive feedback near 180
let start_deg = phase[0]
let tap_ua = {$op_plot}.tap_ua
let copy1_ua = {$op_plot}.copy1_ua
let copy2_ua = {$op_plot}.copy2_ua
if $?false_state
  echo Error: the detector tap of the cell is $&tap_ua uA at the operating point and outside 70 uA +-25 %
  set refused = 1
end
if $?apart
  echo Error: the detector taps of the copies at $&copy1_ua and $&copy2_ua uA are not that of the cell at $&tap_ua uA
  set refused = 1
end
if abs(start_deg) > 30
  echo Error: loop phase at the lowest frequency is $&start_deg degrees and not near 0
  set refused = 1
end
if (crossings ne 1) | (above[0] ne 1)
  echo Error: loop gain crosses unity $&crossings times in the sweep and not once from above
  set refused = 1
end

if not $?refused
  * Interpolated in dB against log frequency
  let share = log10(gain[last - 1]) / (log10(gain[last - 1]) - log10(gain[last]))
  let unity_gain_mhz = hertz[last - 1] * (hertz[last] / hertz[last - 1]) ^ share / 1e6
  let phase_margin_deg = 180 + phase[last - 1] + share * (phase[last] - phase[last - 1])
  print dc_gain_db unity_gain_mhz phase_margin_deg tap_ua copy1_ua copy2_ua
end
.endc
.end
