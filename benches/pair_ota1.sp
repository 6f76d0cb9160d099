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

* The search stops on the drain current tolerance, and the default reltol of 1e-3 would allow up to
* 0.14 mV of input, so it is tightened here
.options reltol=1e-6 abstol=1e-12

.control
* Search for the differential input that equalises the drain currents. For either polarity i(vdb) - i(vda)
* rises with the input, which the bracket relies on.
setplot const
let input = 0
let error = 0
let slope = 0
let step = 0
let last_error = 0
* At 0.3 V either way one half carries the whole tail
let below = -0.3
let above = 0.3
let half = 0
let tolerance = 0
let settled = 0

* Start and first slope
alter vdm dc = input
op
let half = @it[dc] / 2
let tolerance = 2 * ($reltol * half + $abstol)
let error = i(vdb) - i(vda)
alter vdm dc = input + 1m
op
let slope = (i(vdb) - i(vda) - error) / 1m
if abs(error) <= tolerance
  let settled = 1
end

* Secant steps, bisecting whenever a step would leave the bracket
repeat 50
  if settled = 1
    break
  end
  if error > 0
    let above = input
  else
    let below = input
  end
  let step = above - below
  if slope > 0
    let step = -error / slope
  end
  if (input + step <= below) | (input + step >= above)
    let step = (below + above) / 2 - input
  end
  let last_error = error
  let input = input + step
  alter vdm dc = input
  op
  let error = i(vdb) - i(vda)
  if abs(error) <= tolerance
    let settled = 1
  else
    let slope = (error - last_error) / step
  end
end

* g_m from inputs 0.5 mV either side of balance, and with it the last error taken out of the input
if settled = 1
  alter vdm dc = input - 0.5m
  op
  let slope = i(vdb) - i(vda)
  alter vdm dc = input + 0.5m
  op
  let slope = (i(vdb) - i(vda) - slope) / 1m
  let offset_mv = (input - error / slope) * 1000
  let gm_over_id = slope / half
  print offset_mv gm_over_id
else
  echo Error: offset search did not settle
end
.endc
.end
