* pair_ota1_nmos: input offset of the OTA1 input pair, inputs at nodes A and B
.param itail = 10u
.param v_cm = 0.70 vsg_load = 0.45

It s 0 {itail}
Vcm cm 0 {v_cm}
Vdm dm 0 0
Ea ga cm dm 0 0.5
Eb gb cm dm 0 -0.5
Vda da 0 {vdd - vsg_load}
Vdb db 0 {vdd - vsg_load}
Xdut ga gb da db s 0 pair_ota1_nmos

.control
* Chord search for the differential input that equalises the drain currents
setplot const
let input = 0
let error = 0
let slope = 0
let step = 0
let half = 0
op
let error = i(vdb) - i(vda)
let half = @it[dc] / 2
alter vdm dc = 1m
op
let slope = (i(vdb) - i(vda) - error) / 1m
let input = -error / slope
repeat 6
  alter vdm dc = input
  op
  let error = i(vdb) - i(vda)
  let step = -error / slope
  let input = input + step
end
if abs(step) < 1e-9
  let offset_mv = input * 1000
  let gm_over_id = abs(slope) / half
  print offset_mv gm_over_id
else
  echo Error: offset search did not settle
end
.endc
.end
