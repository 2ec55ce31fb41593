header: VDDA brought up under load, then held, and a second header off with VDDA collapsed

* header under test into the array's supply
* VDDA holds about 3 pF of rings, tile gates and row trees, and the largest ring draws
* about 60 uA, switched on with power.
xheader power VDD VDDA VSS header
cvdda VDDA VSS 3p
iload VDDA VSS pwl(0 0 2n 0 2.1n 60u)

* a second header off, its VDDA held at VSS as a collapsed array holds it, on a supply of its own
xidle VSS VDDI VSS VSS header
vidle VDDI 0 {vdd}

* supply
vdd VDD 0 {vdd}
vss VSS 0 0

* power through a kit buffer, rising at 2 ns onto a discharged array
vpower power_src 0 pwl(0 0 2n 0 2.05n {vdd})
xbpower power power_src VDD VSS sg13g2_buf_1
.ic v(VDDA)=0

* The switch settles with a time constant near 0.5 ns, so 20 ns after power rises
* leaves it settled well inside a microvolt.
.tran 10p 25n

.control
save v(vdd) v(power) v(vdda) i(vidle)
run

* A failed measure keeps its old value, so each starts from one it cannot take.
let half = v(vdd)[0] / 2
let settled = 0.99 * v(vdd)[0]
let power_rise = -1
let vdda_up = -1
let vdda_held = -1
let idle_current = 1
meas tran power_rise when v(power)=$&half rise=1
meas tran vdda_up when v(vdda)=$&settled rise=1
meas tran vdda_held avg v(vdda) from=20n to=25n
meas tran idle_current avg i(vidle) from=20n to=25n
if power_rise < 0 | vdda_up < 0 | vdda_held < 0 | idle_current > 0.5
  echo "error: VDDA did not come up within 1% of VDD"
  quit 1
end

let header_drop_mv = (v(vdd)[0] - vdda_held) * 1e3
let settle_ns = (vdda_up - power_rise) * 1e9
let idle_na = -idle_current * 1e9
echo "header_drop_mv = $&header_drop_mv"
echo "settle_ns = $&settle_ns"
echo "idle_na = $&idle_na"
.endc
.end
