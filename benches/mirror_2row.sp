* pmos_mirror_2row: groups A and B against the diode-connected REF group, two rows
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
let vsat_mv = 2 * op1.master * (v(g) - op2.gate_high) / (op2.current_high - @im[dc]) * 1000
print vsat_mv
.endc
.end
