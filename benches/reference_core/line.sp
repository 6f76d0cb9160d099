* reference_core: largest change of I_T over a rail from 0.9 to 1.1 times the corner's against I_T at the corner's rail, at the corner's temperature
Vscale scale 0 1
Edd vdd 0 scale 0 {vdd}
Xdut vdd 0 it gate amp eq1 reference_core
Vloop gate amp 0
Veq1 eq1 0 0
Vit it load 0
Rload load 0 50k

.control
* Each point may stop up to reltol from its solution. At the default 1e-3 that is up to 0.1 % of I_T,
* a fifth of the line budget, so the sweep runs at 1e-5. At 1e-6 the npn model did not converge at
* ff_bcs and -20 C.
option reltol=1e-5
* Without a shunt on every node ngspice reported a singular matrix at joints of the R1 strings, and the
* sweep alternated between solutions 6 % apart; 1e12 ohm moves I_T by under 1e-6 of itself.
option rshunt=1e12
* Steps of 0.25 % of the rail (3 mV at 1.2 V), so the corner's rail is a point of the sweep
dc vscale 0.9 1.1 0.0025
let reference = 0
let factor = v(scale)
let current = i(vit)
if length(current) = 81
  let k = 0
  while k < 81
    if abs(factor[k] - 1) < 1e-9
      let reference = current[k]
    end
    let k = k + 1
  end
end

* A sweep cut short or without its point at the corner's rail prints no figure
if reference > 0
  let change = (current / reference - 1) * 100
  let change_pct = vecmax(abs(change))
  let change_high_pct = vecmax(change)
  let change_low_pct = vecmin(change)
  print change_pct change_high_pct change_low_pct
else
  echo Error: the sweep from 0.9 to 1.1 times the rail did not finish with a positive I_T at the rail
end
.endc
.end
