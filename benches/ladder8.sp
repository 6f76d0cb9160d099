* rppd_ladder_8: unit resistance and joint linearity of the series string
.param itrim = 5u

Vdd vdd 0 {vdd}
I1 vdd t8 {itrim}
Xdut 0 t1 t2 t3 t4 t5 t6 t7 t8 0 rppd_ladder_8

.control
op
let unit = v(t8) / 8
let unit_ohm = unit / 5e-6
let worst = 0
foreach k 1 2 3 4 5 6 7
  let error = abs(v(t$k) - $k * unit) / unit * 100
  if error > worst
    let worst = error
  end
end
let segment_error_pct = worst
print unit_ohm segment_error_pct
.endc
.end
