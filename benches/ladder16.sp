* rppd_ladder_16: unit resistance and joint linearity of the series string
.param itrim = 5u

Vdd vdd 0 {vdd}
I1 vdd t16 {itrim}
Xdut 0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 0 rppd_ladder_16

.control
op
let unit = v(t16) / 16
let unit_ohm = unit / 5e-6
let worst = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let error = abs(v(t$k) - $k * unit) / unit * 100
  if error > worst
    let worst = error
  end
end
let segment_error_pct = worst
print unit_ohm segment_error_pct
.endc
.end
