* pmos_mirror_2row: groups A and B against the diode-connected REF group in two rows, 2 I/g_m and the compliance of group B
.param iunit = 5u
.param v_out = 0.6

Vdd vdd 0 {vdd}
Im g 0 {2 * iunit}
Va da 0 {v_out}
Vb db 0 {v_out}
Xdut g g da db vdd pmos_mirror_2row

.control
op
let master = @im[dc]
let a_ratio = i(va) / master / (4 / 2)
let b_ratio = i(vb) / master / (2 / 2)
print a_ratio b_ratio

* g_m of the master from +-1 % on its current, so that no device name is needed
alter im dc = 1.01 * master
op
let gate_high = v(g)
let current_high = @im[dc]
alter im dc = 0.99 * op1.master
op
let two_i_over_gm_mv = 2 * op1.master * (v(g) - op2.gate_high) / (op2.current_high - @im[dc]) * 1000
print two_i_over_gm_mv

* Compliance of group B: its drain swept from VSD = VSG of the master up to the rail in 2.5 mV steps, and the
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
dc vb $&gate $&rail 2.5m
let current = i(vb)
let vsd = rail - v(db)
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
  echo Error: group B has no 99 % crossing between VSD = VSG and the rail
end
.endc
.end
