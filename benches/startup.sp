bandgap startup: settling after a supply ramp from 0 V
VDD vdd 0 pwl(0 0 {tramp} {vdd})
Xdut vdd 0 vref bandgap
CL vref 0 {cload}
* Trapezoidal integration stopped two runs at tfast_pslow and -40 C with "timestep too small" on an
* npn13G2 unit of Q3, so the run integrates by Gear's method.
.option method=gear
.control
* uic starts every node at 0 V, the state of a part whose supply has been off. The 100 ns step bounds
* the resolution of settle_us. A 20 ns step gave the same figure within 0.1 us in four times the run time.
tran 100n 80u uic
let vend = v(vref)[length(v(vref)) - 1]
let band = 0.01 * vend
let outside = abs(v(vref) - vend) gt band
let last = vecmax(time * outside)
let settle = last * 1e6
* a block stuck at zero current or in a false state has settled too, so its final value is held to a window
if vend lt 0.9
  let settle = 80
end
if vend gt 1.4
  let settle = 80
end
echo "vref_end = $&vend"
echo "settle_us = $&settle"
.endc
.end
