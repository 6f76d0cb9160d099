* npn_pair_4x4x8: current ratios of detector, replica and generator at one base voltage
.param re_w = 1u re_l = 21.9u

Vdd vdd 0 {vdd}
Vb vb 0 0.9
Vd vdd cd 0
Vr vdd cr 0
Vg vdd cg 0
Xdut cd vb cr vb cg vb ed0 ed1 ed2 ed3 er0 er1 er2 er3
+ eg0 eg1 eg2 eg3 eg4 eg5 eg6 eg7 0 npn_pair_4x4x8
XRed0 ed0 0 0 rppd w={re_w} l={re_l}
XRed1 ed1 0 0 rppd w={re_w} l={re_l}
XRed2 ed2 0 0 rppd w={re_w} l={re_l}
XRed3 ed3 0 0 rppd w={re_w} l={re_l}
XRer0 er0 0 0 rppd w={re_w} l={re_l}
XRer1 er1 0 0 rppd w={re_w} l={re_l}
XRer2 er2 0 0 rppd w={re_w} l={re_l}
XRer3 er3 0 0 rppd w={re_w} l={re_l}
XReg0 eg0 0 0 rppd w={re_w} l={re_l}
XReg1 eg1 0 0 rppd w={re_w} l={re_l}
XReg2 eg2 0 0 rppd w={re_w} l={re_l}
XReg3 eg3 0 0 rppd w={re_w} l={re_l}
XReg4 eg4 0 0 rppd w={re_w} l={re_l}
XReg5 eg5 0 0 rppd w={re_w} l={re_l}
XReg6 eg6 0 0 rppd w={re_w} l={re_l}
XReg7 eg7 0 0 rppd w={re_w} l={re_l}

.control
op
let replica_to_detector = i(vr) / i(vd)
let generator_to_detector = i(vg) / i(vd)
let detector_ua = i(vd) * 1e6
print replica_to_detector generator_to_detector detector_ua
.endc
.end
