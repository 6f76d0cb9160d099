* npn_quad_2x2: current ratio of the two halves at one base voltage
.param re = 5.7k

Vdd vdd 0 {vdd}
Vb vb 0 0.9
Va vdd ca 0
Vb2 vdd cb 0
Xdut ca vb cb vb ea0 ea1 eb0 eb1 0 npn_quad_2x2
Rea0 ea0 0 {re}
Rea1 ea1 0 {re}
Reb0 eb0 0 {re}
Reb1 eb1 0 {re}

.control
op
let b_to_a = i(vb2) / i(va)
print b_to_a
.endc
.end
