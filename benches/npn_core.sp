* npn_core_1x8: delta VBE of the 1:8 core pair at equal currents
.param ibranch = 4u

Vdd vdd 0 {vdd}
I1 vdd a {ibranch}
I2 vdd b {ibranch}
Xdut a a b b 0 0 0 0 0 0 0 0 0 0 npn_core_1x8

.control
op
let delta_vbe_mv = (v(a) - v(b)) * 1000
print delta_vbe_mv
.endc
.end
