* reference_core: I_T after a rail ramp from zero at three speeds, against the DC operating point
.param ramp=1u
Vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Xdut vdd 0 it gate amp eq1 reference_core
Vloop gate amp 0
Veq1 eq1 0 0
Vit it load 0
Rload load 0 50k

.control
* The 1 us ramp stops on 'timestep too small' with the trapezoidal rule, in the prototype at the default
* reltol and in one sample (85 C, 1.32 V) at any reltol, so Gear. At reltol 1e-4 some samples need more
* than 100 Newton iterations for the operating point, and ngspice's fallback, a transient that holds the
* rail at its time-zero value, returns the unpowered state, so the operating point must be at the full rail.
* With the 1 uA OTA1 tail three samples at -20 C and 1.08 V still fell back; a shunt of 1e12 ohm on every
* node, which the line and temperature sweeps need against a singular matrix, lets Newton converge. With the
* sized start-up's larger pull-down the 1 us ramp stopped again in two samples at 85 C and 1.32 V, and
* trtol=1, a tighter step control than the default 7, runs them through.
option reltol=1e-4 itl1=1000 method=gear noinit rshunt=1e12 trtol=1
op
let it_op = i(vit)
let q1_op = i(veq1)
let rail_error = abs(v(vdd) - @vdd[dc])
set op_plot = $curplot
if rail_error > 1u
  set off_rail = 1
end

* Each transient starts from the unpowered state and runs 50 us past its ramp
tran 0.2u 51u
if time[length(time) - 1] < 50.999u
  set stopped = 1
end
let error_pct = abs(i(vit)[length(time) - 1] / {$op_plot}.it_op - 1) * 100
set fast_plot = $curplot

alterparam ramp=10u
reset
option reltol=1e-4 itl1=1000 method=gear noinit rshunt=1e12 trtol=1
tran 0.2u 60u
if time[length(time) - 1] < 59.999u
  set stopped = 1
end
let error_pct = abs(i(vit)[length(time) - 1] / {$op_plot}.it_op - 1) * 100
set medium_plot = $curplot

alterparam ramp=100u
reset
option reltol=1e-4 itl1=1000 method=gear noinit rshunt=1e12 trtol=1
tran 0.2u 150u
if time[length(time) - 1] < 149.999u
  set stopped = 1
end
let error_pct = abs(i(vit)[length(time) - 1] / {$op_plot}.it_op - 1) * 100
set slow_plot = $curplot

if $?off_rail
  echo "Error: the operating point is not at the full rail, so no figure"
else
  if $?stopped
    echo "Error: a transient stopped before its end, so no figure"
  else
    let it_op_ua = {$op_plot}.it_op * 1e6
    let q1_op_ua = {$op_plot}.q1_op * 1e6
    let ramp_1us_error_pct = {$fast_plot}.error_pct
    let ramp_10us_error_pct = {$medium_plot}.error_pct
    let ramp_100us_error_pct = {$slow_plot}.error_pct
    let final_error_pct = max(max(ramp_1us_error_pct, ramp_10us_error_pct), ramp_100us_error_pct)
    if q1_op_ua < 2
      let final_error_pct = 100
    end
    print it_op_ua q1_op_ua ramp_1us_error_pct ramp_10us_error_pct ramp_100us_error_pct final_error_pct
  end
end
.endc
.end
