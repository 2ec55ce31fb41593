array_leakage: homtrap_array at rest, power and every control line low, its current from VDD

* The whole array, extracted flat, on a supply of its own. The logic holds row, column, run and clear
* low whenever power is low, so every control port sits on one low node.
xarray low low low low
+ low low low low low low low low low low low low low low low low low low low low low low low low
+ low low low count_clk VARRAY VSS homtrap_array
vlow low 0 0

* the counter's first clock pin and the wire to it
cwire count_clk VSS 5f

* supplies
varray VARRAY 0 {vdd}
vss VSS 0 0

* The operating point is the settled state: VDDA discharges through nanoamperes of leakage and would take
* tens of microseconds to collapse from a high start. The transient only confirms it, so its current is
* read in two windows, which must agree.
.tran 1n 40n

* KLU solves the flat array's matrix about ten times faster than the default solver here, with the same
* current to six digits.
.option klu

.control
save i(varray) v(xarray.vdda)
run

* A failed measure keeps its old value, so each starts from one it cannot take.
let early = 1
let late = 1
let vdda_level = -1
meas tran early avg i(varray) from=10n to=20n
meas tran late avg i(varray) from=30n to=40n
meas tran vdda_level avg v(xarray.vdda) from=30n to=40n
if early > 0.5 | late > 0.5 | vdda_level < 0
  echo "error: the array's current or VDDA was not measured"
  quit 1
end

let idle_na = -late * 1e9
let drift_na = abs(late - early) * 1e9
if drift_na gt 0.01 * idle_na + 0.1
  echo "error: the array's current is still moving, $&drift_na nA between the two windows"
  quit 1
end
let vdda_mv = vdda_level * 1e3
echo "idle_na = $&idle_na"
echo "vdda_mv = $&vdda_mv"
.endc
.end
