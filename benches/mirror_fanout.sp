* pmos_mirror_fanout: detector, replica and stage taps against the diode-connected M_out unit
.param iunit = 17.5u
.param vsg_ref = 0.6 v_tap = 0.85

Vdd vdd 0 {vdd}
Im g 0 {iunit}
Vdet ddet 0 {vdd - vsg_ref}
Vrep drep 0 {vdd - vsg_ref}
Vtap1 dtap1 0 {v_tap}
Vtap2 dtap2 0 {v_tap}
Vtap3 dtap3 0 {v_tap}
Xdut g g ddet drep dtap1 dtap2 dtap3 vdd pmos_mirror_fanout

.control
op
let master = @im[dc]
let det_ratio = i(vdet) / master / 4
let rep_ratio = i(vrep) / master / 4
let tap1_ratio = i(vtap1) / master / 2
let tap2_ratio = i(vtap2) / master / 2
let tap3_ratio = i(vtap3) / master / 2
print det_ratio rep_ratio tap1_ratio tap2_ratio tap3_ratio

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
