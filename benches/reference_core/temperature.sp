* reference_core: largest change of I_T over -20 to 85 C against I_T at 27 C, at the corner's rail
Vdd vdd 0 {vdd}
Xdut vdd 0 it gate amp eq1 reference_core
Vloop gate amp 0
Veq1 eq1 0 0
Vit it load 0
Rload load 0 50k

.control
* Each point may stop up to reltol from its solution. At the default 1e-3 that is up to 0.1 % of I_T,
* a tenth of the drift budget, so the sweep runs at 1e-5, as the line sweep does.
option reltol=1e-5
* Without a shunt on every node ngspice reported a singular matrix at joints of the R1 strings, and the
* sweep alternated between solutions 6 % apart; 1e12 ohm moves I_T by under 1e-6 of itself.
option rshunt=1e12
* 1 C steps, so 27 C is a point of the sweep
dc temp -20 85 1
let reference = 0
let temperature = "temp-sweep"
let current = i(vit)
if length(current) = 106
  let k = 0
  while k < 106
    if abs(temperature[k] - 27) < 1e-6
      let reference = current[k]
    end
    let k = k + 1
  end
end

* A sweep cut short or without its 27 C point prints no figure
if reference > 0
  let change = (current / reference - 1) * 100
  let drift_pct = vecmax(abs(change))
  let drift_high_pct = vecmax(change)
  let drift_low_pct = vecmin(change)
  print drift_pct drift_high_pct drift_low_pct
else
  echo Error: the sweep from -20 to 85 C did not finish with a positive I_T at 27 C
end
.endc
.end
