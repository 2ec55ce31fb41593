array_startup_flat: the whole array from power low to the first slicer edge of its farthest ALLN and 1P4C tiles

* selected row, 0 ALLN (ring 0) or 3 1P4C (ring 40), both tile 0 on column0
.param row=0

* Column lines 1 to 23 stay low throughout, so they are tied to VSS.
xarray row0 row1 row2 row3
+ column0 VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ run power clear count_clk VDD VSS homtrap_array

* first counter flip-flop's clock pin (3 fF in the kit's Liberty) and 5 fF of wire to it
ccount_clk count_clk VSS 8f

* controls from the logic through kit buffers
xbpower power power_src VLOGIC VSS sg13g2_buf_1
xbrow0 row0 row0_src VLOGIC VSS sg13g2_buf_1
xbrow1 row1 row1_src VLOGIC VSS sg13g2_buf_1
xbrow2 row2 row2_src VLOGIC VSS sg13g2_buf_1
xbrow3 row3 row3_src VLOGIC VSS sg13g2_buf_1
xbcolumn0 column0 column0_src VLOGIC VSS sg13g2_buf_1
xbrun run run_src VLOGIC VSS sg13g2_buf_1
xbclear clear clear_src VLOGIC VSS sg13g2_buf_1

* supplies
vdd VDD 0 {vdd}
vlogic VLOGIC 0 {vdd}
vss VSS 0 0
vmid mid 0 {vdd/2}

* controls in the order of the array's logic, as in the array_startup bench
* power rises at 2 ns onto a discharged array. The settle wait is 50 ns, so row and column rise at
* 52 ns, clear is released at 57 ns and run rises at 58 ns. The wait covers VDDA's settling and one
* cycle of any ring whose stop flip-flop comes up set, which runs once and stops at its own next edge.
* ring_allp and ring_single_p idle with the tap high, so selecting their row sends an edge to the
* slicer, which arrives up to 2.9 ns later at ss_cold. clear is released well after it, so that the
* counter does not take it.
.param settle_wait=50n
vpower power_src 0 pwl(0 0 2n 0 2.05n {vdd})
vrow0 row0_src 0 pwl(0 0 {2n+settle_wait} 0 {2.05n+settle_wait} {row==0 ? vdd : 0})
vrow1 row1_src 0 0
vrow2 row2_src 0 0
vrow3 row3_src 0 pwl(0 0 {2n+settle_wait} 0 {2.05n+settle_wait} {row==3 ? vdd : 0})
vcolumn0 column0_src 0 pwl(0 0 {2n+settle_wait} 0 {2.05n+settle_wait} {vdd})
vclear clear_src 0 pwl(0 {vdd} {7n+settle_wait} {vdd} {7.05n+settle_wait} 0)
vrun run_src 0 pwl(0 0 {8n+settle_wait} 0 {8.05n+settle_wait} {vdd})
.ic v(xarray.VDDA)=0

* The run ends 50 ns after the settle wait, at the limit, so a later first edge is not found and fails.
* Each run is stopped at its first slicer edge after run rises. KLU solves the flat array's matrix about
* ten times faster than the default solver.
.option klu
.tran 20p 102n

.control
save v(vdd) v(mid) v(power) v(xarray.vdda) v(row0) v(row3) v(run) v(xarray.sliced)
foreach index 0 3
  alterparam row = $index
  reset

  * pause as run starts to rise, to read which way sliced idles, then stop at its first edge after
  delete all
  stop when time > 58n
  run
  let points = length(time)
  let idle_high = v(xarray.sliced)[points - 1] gt v(mid)[points - 1]
  delete all
  if idle_high
    stop when v(xarray.sliced) < v(mid)
  else
    stop when v(xarray.sliced) > v(mid)
  end
  resume

  * A failed measure keeps its old value, so each starts from one it cannot take.
  let half = v(vdd)[0] / 2
  let settled = 0.99 * v(vdd)[0]
  let power_rise = -1
  let vdda_up = -1
  let wait_end = -1
  let run_rise = -1
  let first_edge = -1
  meas tran power_rise when v(power)=$&half rise=1
  meas tran vdda_up when v(xarray.vdda)=$&settled rise=1
  meas tran wait_end when v(row$index)=$&half rise=1
  meas tran run_rise when v(run)=$&half rise=1
  if power_rise < 0 | vdda_up < 0 | wait_end < 0 | run_rise < 0
    echo "error: power, VDDA, row $index or run did not come up"
    quit 1
  end
  meas tran first_edge when v(xarray.sliced)=$&half cross=1 td=$&run_rise
  if first_edge < 0
    echo "error: row $index gave no slicer edge within 50 ns of the settle wait"
    quit 1
  end

  let first_edge_ns = (first_edge - wait_end) * 1e9
  let after_run_ns = (first_edge - run_rise) * 1e9
  let vdda_settle_ns = (vdda_up - power_rise) * 1e9
  echo "* row $index"
  echo "vdda_settle_ns = $&vdda_settle_ns"
  echo "first_edge_ns = $&first_edge_ns"
  echo "after_run_ns = $&after_run_ns"
end
.endc
.end
