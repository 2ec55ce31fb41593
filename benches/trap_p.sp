* trap_p: ring_single_p slow-down for a 10 mV step on the DUT gate

.param dv=0

* ring with the trap step between its trap ports, the gate above its driver
xring en tap drive gate VDD VSS ring_single_p
* stop flip-flops and rings at rest, as the logic leaves them between windows
.ic v(xring.sync_master)=0 v(xring.en_sync)=0
vtrap gate drive {dv}

* selector on the single ring, then the slicer
* A configuration that lists these cells drops the two includes and supplies its own.
.include $ROOT/analog/selector.spice
.include $ROOT/analog/slicer.spice
xselector VSS VDD tap VSS VSS VDD slicer_in VDD VSS selector
xslicer slicer_in clear count_clk sliced VDD VSS slicer

* wires between the blocks, as in the core, the idle rings' taps where they rest
* (ring_alln's at VSS, ring_allp's at VDD)
.include $ROOT/benches/wire_load.inc
xwires VSS VDD tap slicer_in sliced VSS wire_load

* The counter's clock pin is a plain 5 fF here, because a kit flip-flop adds a third
* to the CPU time and nothing past the slicer reaches the tap.
cwire count_clk VSS 5f

* supply
vdd VDD 0 {vdd}
vss VSS 0 0
vmid mid 0 {vdd/2}

* clear released before the enable, as in a counting window
vclear clear_in 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
xclearbuf clear clear_in VDD VSS sg13g2_buf_1
ven en_in 0 pwl(0 0 2n 0 2.1n {vdd})
xenbuf en en_in VDD VSS sg13g2_buf_1

* Tight truncation control in place of a 5 ps step cap halves the CPU time. Against a
* 2 ps fixed cap the sensitivity moved by 0.003% at most, inside the 0.01% needed.
* ring_single_p is slowest hot, not cold: 98 MHz at slow_hot in the crossings against 126 MHz
* at ss_cold. Rise 42 comes at 433 ns there, so 470 ns leaves nearly four periods.
.option trtol=1
.tran 5p 470n 0 50p

.control
save v(tap) v(mid)
let periods = 40

* dV = 0
run
let half = v(mid)[0]
let tfirst = -1
let tlast = -1
meas tran tfirst when v(tap)=$&half rise=2
meas tran tlast when v(tap)=$&half rise=42
set zeroplot = $curplot

* dV = 10 mV, same mismatch sample
alterparam dv = 0.01
reset
run
let half = v(mid)[0]
let tfirst = -1
let tlast = -1
meas tran tfirst when v(tap)=$&half rise=2
meas tran tlast when v(tap)=$&half rise=42

* figures, only when all four edges were found
let zerostart = {$zeroplot}.tfirst
let tzero = {$zeroplot}.tlast - zerostart
let tten = tlast - tfirst
if zerostart > 0 & tfirst > 0 & tzero > 0 & tten > 0
  let fzero = periods / tzero
  let ften = periods / tten
  let single_p_mhz = fzero / 1e6
  let sensitivity_pct = 100 * (fzero - ften) / fzero
  echo "single_p_mhz = $&single_p_mhz"
  echo "sensitivity_pct = $&sensitivity_pct"
else
  echo "error: the ring gave fewer than 42 tap edges"
end
.endc

.end
