array_mux: each row input in turn at 350 MHz with power high, then every input with power low

* input under test, 0 in_alln, 1 in_allp, 2 in_single, 3 in_single_p, 4 all with power low
.param input=0

* array_mux under test on a supply of its own
xmux in_alln in_allp in_single in_single_p power out VDDM VSS array_mux
vmux VDDM 0 {vdd}

* slicer and its loads as in the trap bench, the core's selected wire on out
.include $ROOT/analog/slicer.spice
xslicer out clear count_clk sliced VDD VSS slicer
.include $ROOT/benches/wire_load.inc
xwires VSS VSS VSS out sliced VSS wire_load
cwire_clock count_clk VSS 5f

* a second copy at rest, power and inputs low, for the idle current
xidle VSS VSS VSS VSS VSS idle_out VDDI VSS array_mux
vidle VDDI 0 {vdd}

* a third copy with power low and every input at mid-supply, where a row tree's output
* would pass while VDDA collapses, to show that no input draws current through the gates
xmid mid mid mid mid VSS mid_out VDDH VSS array_mux
vmid mid 0 {vdd/2}
vmidsupply VDDH 0 {vdd}

* supply
vdd VDD 0 {vdd}
vss VSS 0 0

* row outputs through kit buffers, full swing
* The input under test runs at 2.86 ns, the fastest tap (ring_single at ff_hot, about 300 MHz
* extracted) with margin. The others rest low, as an idle row tree leaves them.
vin0 in0_src 0 pulse(0 {input==0 || input==4 ? vdd : 0} 4n 50p 50p 1.38n 2.86n)
vin1 in1_src 0 pulse(0 {input==1 || input==4 ? vdd : 0} 4n 50p 50p 1.38n 2.86n)
vin2 in2_src 0 pulse(0 {input==2 || input==4 ? vdd : 0} 4n 50p 50p 1.38n 2.86n)
vin3 in3_src 0 pulse(0 {input==3 || input==4 ? vdd : 0} 4n 50p 50p 1.38n 2.86n)
xbin0 in_alln in0_src VDD VSS sg13g2_buf_1
xbin1 in_allp in1_src VDD VSS sg13g2_buf_1
xbin2 in_single in2_src VDD VSS sg13g2_buf_1
xbin3 in_single_p in3_src VDD VSS sg13g2_buf_1

* power and clear through kit buffers, clear released before the first edge
vpower power_src 0 {input==4 ? 0 : vdd}
vclear clear_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
xbpower power power_src VDD VSS sg13g2_buf_1
xbclear clear clear_src VDD VSS sg13g2_buf_1

* four input periods
.tran 20p 15.8n

.control
save v(vdd) v(out) i(vidle) i(vmidsupply)

foreach index 0 1 2 3
  alterparam input = $index
  reset
  run
  if $index = 0
    set input_name = alln
  end
  if $index = 1
    set input_name = allp
  end
  if $index = 2
    set input_name = single
  end
  if $index = 3
    set input_name = single_p
  end
  set wr_singlescale
  set wr_vecnames
  wrdata out_{$input_name}.dat v(vdd) v(out)
end

* power low, every input toggling
alterparam input = 4
reset
run

* A failed measure keeps its old value, so each starts from one it cannot take.
let highest = -10
let lowest = 10
let idle_current = 1
let mid_current = 1
meas tran highest max v(out) from=2n
meas tran lowest min v(out) from=2n
meas tran idle_current avg i(vidle) from=11n to=15.8n
meas tran mid_current avg i(vmidsupply) from=11n to=15.8n
if highest < -1 | lowest > 1 | idle_current > 0.5 | mid_current > 0.5
  echo "error: the power-low run gave no figures"
  quit 1
end
let excursion = highest
if -lowest > highest
  let excursion = -lowest
end
let out_excursion = excursion / v(vdd)[0]
let idle_na = -idle_current * 1e9
let mid_input_na = -mid_current * 1e9
echo "out_excursion = $&out_excursion"
echo "idle_na = $&idle_na"
echo "mid_input_na = $&mid_input_na"
.endc
.end
