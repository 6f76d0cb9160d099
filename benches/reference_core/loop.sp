* reference_core: OTA1 loop opened between AMP and GATE, Middlebrook's double injection on two copies of the core
Vdd vdd 0 {vdd}

* Copy 1, voltage injection
X1 vdd 0 it1 gate1 amp1 emitter1 reference_core
Vp1 gate1 amp1 dc 0 ac 1
Vemitter1 emitter1 0 0
Vit1 it1 load1 0
Rload1 load1 0 50k

* Copy 2, current injection into the gate line
X2 vdd 0 it2 gate2 amp2 emitter2 reference_core
Vp2 gate2 amp2 0
Ip2 0 gate2 dc 0 ac 1
Vemitter2 emitter2 0 0
Vit2 it2 load2 0
Rload2 load2 0 50k

.control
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
print dc_gain_db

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
if abs(start_deg) > 30
  echo Error: loop phase at the lowest frequency is $&start_deg degrees and not near 0
else
  if (crossings ne 1) | (above[0] ne 1)
    echo Error: loop gain crosses unity $&crossings times in the sweep and not once from above
  else
    * Interpolated in dB against log frequency
    let share = log10(gain[last - 1]) / (log10(gain[last - 1]) - log10(gain[last]))
    let unity_gain_mhz = hertz[last - 1] * (hertz[last] / hertz[last - 1]) ^ share / 1e6
    let phase_margin_deg = 180 + phase[last - 1] + share * (phase[last] - phase[last - 1])
    print unity_gain_mhz phase_margin_deg
  end
end
.endc
.end
