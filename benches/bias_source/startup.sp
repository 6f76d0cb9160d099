* bias_source: detector tap after a rail ramp from zero at three speeds, against the DC operating point, code 16
.param ramp=1u
Vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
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
* The reference core's start-up bench options: Gear against 'timestep too small' on the 1 us ramp, a shunt on
* every node and 1000 iterations so that the operating point converges at the full rail, and trtol=1.
* The operating point runs at reltol 1e-6, because at 1e-4 and 1e-5 one mismatch sample (tt, 85 C, 1.32 V,
* seed 2) stopped with the tap 0.23 % from the state that every transient and an op at 1e-6 reach.
option reltol=1e-6 itl1=1000 method=gear noinit rshunt=1e12 trtol=1
op
let tap_op = 0
let tap_op = i(vdet)
let rail_error = abs(v(vdd) - @vdd[dc])
set op_plot = $curplot
if rail_error > 1u
  set off_rail = 1
end

* Each transient starts from the unpowered state and runs 50 us past its ramp
option reltol=1e-4
tran 0.2u 51u
if time[length(time) - 1] < 50.999u
  set stopped = 1
end
let error_pct = abs(i(vdet)[length(time) - 1] / {$op_plot}.tap_op - 1) * 100
set fast_plot = $curplot

alterparam ramp=10u
reset
option reltol=1e-4 itl1=1000 method=gear noinit rshunt=1e12 trtol=1
tran 0.2u 60u
if time[length(time) - 1] < 59.999u
  set stopped = 1
end
let error_pct = abs(i(vdet)[length(time) - 1] / {$op_plot}.tap_op - 1) * 100
set medium_plot = $curplot

alterparam ramp=100u
reset
option reltol=1e-4 itl1=1000 method=gear noinit rshunt=1e12 trtol=1
tran 0.2u 150u
if time[length(time) - 1] < 149.999u
  set stopped = 1
end
let error_pct = abs(i(vdet)[length(time) - 1] / {$op_plot}.tap_op - 1) * 100
set slow_plot = $curplot

* A tap outside 70 uA +-25 % at the operating point is a false state
if $?off_rail
  echo "Error: the operating point is not at the full rail, so no figure"
else
  if $?stopped
    echo "Error: a transient stopped before its end, so no figure"
  else
    let tap_op_ua = {$op_plot}.tap_op * 1e6
    let ramp_1us_error_pct = {$fast_plot}.error_pct
    let ramp_10us_error_pct = {$medium_plot}.error_pct
    let ramp_100us_error_pct = {$slow_plot}.error_pct
    let final_error_pct = max(max(ramp_1us_error_pct, ramp_10us_error_pct), ramp_100us_error_pct)
    if (tap_op_ua < 52.5) | (tap_op_ua > 87.5)
      let final_error_pct = 100
    end
    print tap_op_ua ramp_1us_error_pct ramp_10us_error_pct ramp_100us_error_pct final_error_pct
  end
end
.endc
.end
