* rppd_emitter_16: resistance and spread of the separate emitter units
.param iunit = 17.5u

Vdd vdd 0 {vdd}
I0 vdd p0 {iunit}
I1 vdd p1 {iunit}
I2 vdd p2 {iunit}
I3 vdd p3 {iunit}
I4 vdd p4 {iunit}
I5 vdd p5 {iunit}
I6 vdd p6 {iunit}
I7 vdd p7 {iunit}
I8 vdd p8 {iunit}
I9 vdd p9 {iunit}
I10 vdd p10 {iunit}
I11 vdd p11 {iunit}
I12 vdd p12 {iunit}
I13 vdd p13 {iunit}
I14 vdd p14 {iunit}
I15 vdd p15 {iunit}
Xdut p0 0 p1 0 p2 0 p3 0 p4 0 p5 0 p6 0 p7 0
+ p8 0 p9 0 p10 0 p11 0 p12 0 p13 0 p14 0 p15 0 0 rppd_emitter_16

.control
op
let low = v(p0)
let high = v(p0)
let total = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let total = total + v(p$k)
  if v(p$k) < low
    let low = v(p$k)
  end
  if v(p$k) > high
    let high = v(p$k)
  end
end
let mean = total / 16
let unit_kohm = mean / 17.5e-6 / 1000
let spread_pct = (high - low) / mean * 100
print unit_kohm spread_pct
.endc
.end
