* enable_p: ring_single_p enabled from rest, run, disabled, and its current at rest after

* ring on a supply of its own, so that its current is read alone
xring en tap drive drive VDDR VSS ring_single_p
* stop flip-flops and rings at rest, as the logic leaves them between windows
.ic v(xring.sync_master)=0 v(xring.en_sync)=0
vring VDDR 0 {vdd}

* selector on the single ring, then the slicer, as in the trap bench
.include $ROOT/analog/selector.spice
.include $ROOT/analog/slicer.spice
xselector VSS VDD tap VSS VSS VDD slicer_in VDD VSS selector
xslicer slicer_in clear count_clk sliced VDD VSS slicer
.include $ROOT/benches/wire_load.inc
xwires VSS VDD tap slicer_in sliced VSS wire_load
cwire count_clk VSS 5f

* supply
vdd VDD 0 {vdd}
vss VSS 0 0
vmid mid 0 {vdd/2}

* Enabled from 2 to 122 ns, ten tap falls and some at 98 MHz, the slowest seen (ss, 105 C,
* 1.08 V), then 180 ns to settle before the ring is read at rest.
vclear clear_in 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
xclearbuf clear clear_in VDD VSS sg13g2_buf_1
ven en_in 0 pwl(0 0 2n 0 2.1n {vdd} 122n {vdd} 122.1n 0)
xenbuf en en_in VDD VSS sg13g2_buf_1

.tran 20p 400n 0 100p

.control
save v(tap) v(drive) v(en) v(mid) i(vring)
run

* A failed measure keeps its old value, so each starts from one it cannot take.
let half = v(mid)[0]
let enabled = -1
let disabled = -1
let first_fall = -1
let tenth_fall = -1
let last_edge = -1
meas tran enabled when v(en)=$&half rise=1
meas tran disabled when v(en)=$&half fall=1
meas tran first_fall when v(tap)=$&half fall=1
meas tran tenth_fall when v(tap)=$&half fall=10
meas tran last_edge when v(tap)=$&half cross=last
if enabled < 0 | disabled < 0 | first_fall < 0 | tenth_fall < 0 | last_edge < 0
  echo "error: the ring did not start, run and stop"
  quit 1
end

* current at rest over the last 100 ns, and the idle levels
let rest_current = -1
let drive_rest = -1
let tap_rest = -1
meas tran rest_current avg i(vring) from=300n to=400n
meas tran drive_rest find v(drive) at=400n
meas tran tap_rest find v(tap) at=400n

* A disable that lands after the tap's last edge stops the ring at once.
let first_edge_ns = (first_fall - enabled) * 1e9
let running_mhz = 9 / (tenth_fall - first_fall) / 1e6
let stop_ns = (last_edge - disabled) * 1e9
if stop_ns < 0
  let stop_ns = 0
end
let rest_na = -rest_current * 1e9
let drive_rest_ratio = drive_rest / (2 * v(mid)[0])
let tap_rest_ratio = tap_rest / (2 * v(mid)[0])
echo "first_edge_ns = $&first_edge_ns"
echo "running_mhz = $&running_mhz"
echo "stop_ns = $&stop_ns"
echo "rest_na = $&rest_na"
echo "drive_rest_ratio = $&drive_rest_ratio"
echo "tap_rest_ratio = $&tap_rest_ratio"
.endc
.end
