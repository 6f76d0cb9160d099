* reference_core: I_T at the operating point, into a 50 kohm load for the trim ladder at code 16
Vdd vdd 0 {vdd}
Xdut vdd 0 it gate amp eq1 reference_core
Vloop gate amp 0
Veq1 eq1 0 0
Vit it load 0
Rload load 0 50k

.control
op
let current = 0
let current = i(vit)
if current > 0
  let it_ua = current * 1e6
  print it_ua
else
  echo Error: no operating point with I_T flowing into the load
end
.endc
.end
