* reference_core: current drawn from the rail at the operating point, I_T into its load included
Vdd vdd 0 {vdd}
Xdut vdd 0 it gate amp eq1 reference_core
Vloop gate amp 0
Veq1 eq1 0 0
Vit it load 0
Rload load 0 50k

.control
op
let drawn = 0
let drawn = -i(vdd)
if drawn > 0
  let core_ua = drawn * 1e6
  print core_ua
else
  echo Error: no operating point that draws current from the rail
end
.endc
.end
