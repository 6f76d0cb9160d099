* pmos_mirror_core: M2 and M3 against the diode-connected M1 group, and the saturation voltage of a unit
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
let vsat_mv = 2 * op1.master * (v(g) - op2.gate_high) / (op2.current_high - @im[dc]) * 1000
print vsat_mv
.endc
.end
