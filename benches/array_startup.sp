array_startup: power from low, then the farthest tile of each row to its first slicer edge

* selected row, 0 ALLN (ring 0), 1 ALLP (ring 8), 2 1N4C (ring 16), 3 1P4C (ring 40)
.param row=0

.include $ROOT/benches/array_rows.inc

* controls in the order of the array's logic
* power rises at 2 ns onto a discharged array. The settle wait is 50 ns, so row and column rise at
* 52 ns, clear is released at 57 ns and run rises at 58 ns. The wait covers VDDA's settling and one
* cycle of any ring whose stop flip-flop comes up set, which runs once and stops at its own next edge.
* ring_allp and ring_single_p idle with the tap high, so selecting their row sends an edge to the
* slicer, which arrives up to 2.9 ns later at ss_cold. clear is released well after it, so that the
* counter does not take it.
.param settle_wait=50n
vpower power_src 0 pwl(0 0 2n 0 2.05n {vdd})
vrow0 row0_src 0 pwl(0 0 {2n+settle_wait} 0 {2.05n+settle_wait} {row==0 ? vdd : 0})
vrow1 row1_src 0 pwl(0 0 {2n+settle_wait} 0 {2.05n+settle_wait} {row==1 ? vdd : 0})
vrow2 row2_src 0 pwl(0 0 {2n+settle_wait} 0 {2.05n+settle_wait} {row==2 ? vdd : 0})
vrow3 row3_src 0 pwl(0 0 {2n+settle_wait} 0 {2.05n+settle_wait} {row==3 ? vdd : 0})
vcolumn0 column0_src 0 pwl(0 0 {2n+settle_wait} 0 {2.05n+settle_wait} {vdd})
vclear clear_src 0 pwl(0 {vdd} {7n+settle_wait} {vdd} {7.05n+settle_wait} 0)
vrun run_src 0 pwl(0 0 {8n+settle_wait} 0 {8.05n+settle_wait} {vdd})
.ic v(VDDA)=0
vmid mid 0 {vdd/2}

* The run ends 50 ns after the settle wait, at the limit, so a later first edge is not found and fails.
* Each run is stopped at its first slicer edge after run rises.
.tran 20p 102n

.control
save v(vdd) v(mid) v(power) v(vdda) v(row0) v(row1) v(row2) v(row3) v(run) v(sliced)
foreach index 0 1 2 3
  alterparam row = $index
  reset

  * pause as run starts to rise, to read which way sliced idles, then stop at its first edge after
  delete all
  stop when time > 58n
  run
  let points = length(time)
  let idle_high = v(sliced)[points - 1] gt v(mid)[points - 1]
  delete all
  if idle_high
    stop when v(sliced) < v(mid)
  else
    stop when v(sliced) > v(mid)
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
  meas tran vdda_up when v(vdda)=$&settled rise=1
  meas tran wait_end when v(row$index)=$&half rise=1
  meas tran run_rise when v(run)=$&half rise=1
  if power_rise < 0 | vdda_up < 0 | wait_end < 0 | run_rise < 0
    echo "error: power, VDDA, row $index or run did not come up"
    quit 1
  end

  meas tran first_edge when v(sliced)=$&half cross=1 td=$&run_rise
  if first_edge < 0
    echo "error: row $index gave no slicer edge within 50 ns of the settle wait"
    quit 1
  end

  * the selection edge of a ring that idles with its tap high, which clear must outlast
  if idle_high
    let selected_edge = -1
    meas tran selected_edge when v(sliced)=$&half rise=1 td=$&wait_end
    if selected_edge < 0
      echo "error: row $index idles high but sent no selection edge"
      quit 1
    end
    let selection_edge_ns = (selected_edge - wait_end) * 1e9
  end

  let first_edge_ns = (first_edge - wait_end) * 1e9
  let after_run_ns = (first_edge - run_rise) * 1e9
  let vdda_settle_ns = (vdda_up - power_rise) * 1e9
  if $index = 0
    let settle_wait_ns = 50
    echo "settle_wait_ns = $&settle_wait_ns"
    echo "vdda_settle_ns = $&vdda_settle_ns"
  end
  echo "* row $index"
  echo "first_edge_ns = $&first_edge_ns"
  echo "after_run_ns = $&after_run_ns"
  if idle_high
    echo "selection_edge_ns = $&selection_edge_ns"
  end
end
.endc
.end
