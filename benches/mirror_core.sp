* pmos_mirror_core: M2 and M3 against the diode-connected M1 group, 2 I/g_m and the compliance of M3
.param iunit = 5u
.param v_b = 0.70 v_t = 0.25

Vdd vdd 0 {vdd}
Im g 0 {2 * iunit}
Vm2 d2 0 {v_b}
Vm3 d3 0 {v_t}
Xdut g g d2 d3 vdd pmos_mirror_core

.control
op
let master = @im[dc]
let m2_ratio = i(vm2) / master / (2 / 2)
let m3_ratio = i(vm3) / master / (1 / 2)
print m2_ratio m3_ratio

* g_m of the master from +-1 % on its current, so that no device name is needed
alter im dc = 1.01 * master
op
let gate_high = v(g)
let current_high = @im[dc]
alter im dc = 0.99 * op1.master
op
let two_i_over_gm_mv = 2 * op1.master * (v(g) - op2.gate_high) / (op2.current_high - @im[dc]) * 1000
print two_i_over_gm_mv

* Compliance of M3: its drain swept from VSD = VSG of the master up to the rail in 2.5 mV steps, and the
* source-drain voltage at which its current first falls under 99 % of its current at VSD = VSG, interpolated.
* Vectors that must outlive an analysis are made in const, because every analysis opens a plot of its own.
setplot const
let gate = 0
let rail = 0
let found = 0
alter im dc = op1.master
op
let gate = v(g)
let rail = @vdd[dc]
* Each sweep point may stop its iterations up to reltol from the solution. At the default 1e-3 that is a tenth of
* the 1 % step, which moves the crossing by several mV where channel-length modulation alone slopes the current.
option reltol=1e-6
dc vm3 $&gate $&rail 2.5m
let current = i(vm3)
let vsd = rail - v(d3)
if current[0] > 0
  let ratio = current / current[0]
  let k = 1
  while k < length(ratio)
    if ratio[k] < 0.99
      let found = k
      break
    end
    let k = k + 1
  end
end
if found > 0
  let below = found - 1
  let compliance_mv = (vsd[below] + (0.99 - ratio[below]) * (vsd[found] - vsd[below]) / (ratio[found] - ratio[below])) * 1000
  print compliance_mv
else
  echo Error: M3 has no 99 % crossing between VSD = VSG and the rail
end
.endc
.end
