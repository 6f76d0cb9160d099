* npn_quad_2x2: current ratio of the two halves at one base voltage
.param re_w = 1u re_l = 21.9u

Vdd vdd 0 {vdd}
Vb vb 0 0.9
Va vdd ca 0
Vb2 vdd cb 0
Xdut ca vb cb vb ea0 ea1 eb0 eb1 0 npn_quad_2x2
XRea0 ea0 0 0 rppd w={re_w} l={re_l}
XRea1 ea1 0 0 rppd w={re_w} l={re_l}
XReb0 eb0 0 0 rppd w={re_w} l={re_l}
XReb1 eb1 0 0 rppd w={re_w} l={re_l}

.control
op
let b_to_a = i(vb2) / i(va)
print b_to_a
.endc
.end
