array_edges: the fastest ring through its tile, the slowest tree input, array_mux and the slicer

* ring 16, ring_single at tile 0 of the 1N4C row
* ring_single is the fastest ring type at every corner and crossing, by the extracted rings of the
* datasheet and by the ring_mhz figures of the array_current bench.
.param row=2

.include $ROOT/benches/array_rows.inc

* controls in the order of the array's logic, with VDDA up from the start
* Row and column rise at 1 ns, clear is released at 6 ns, once a selection edge has passed the
* slicer, and run rises at 7 ns.
vpower power_src 0 {vdd}
vrow0 row0_src 0 0
vrow1 row1_src 0 0
vrow2 row2_src 0 pwl(0 0 1n 0 1.05n {vdd})
vrow3 row3_src 0 0
vcolumn0 column0_src 0 pwl(0 0 1n 0 1.05n {vdd})
vclear clear_src 0 pwl(0 {vdd} 6n {vdd} 6.05n 0)
vrun run_src 0 pwl(0 0 7n 0 7.05n {vdd})

* about five periods at the slowest point (1.08 V at ss_cold) after the first edge, near 13 ns
.tran 20p 42n

.control
save v(vdd) v(tap16) v(sliced)
run

* ring frequency over two periods from the second tap rise
* A failed measure keeps its old value, so each starts from one it cannot take.
let half = v(vdd)[0] / 2
let second_rise = -1
let fourth_rise = -1
meas tran second_rise when v(tap16)=$&half rise=2
meas tran fourth_rise when v(tap16)=$&half rise=4
if second_rise < 0 | fourth_rise < 0
  echo "error: ring 16 did not run"
  quit 1
end
let ring_mhz = 2 / (fourth_rise - second_rise) / 1e6
echo "ring_mhz = $&ring_mhz"

set wr_singlescale
set wr_vecnames
wrdata sliced.dat v(vdd) v(sliced)
.endc
.end
