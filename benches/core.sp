core: the drawn homtrap_core, each ring from enable to the slicer, no wire load added

.include $ROOT/analog/homtrap_core.spice
.include $ROOT/benches/one_ring.inc
* stop flip-flops and rings at rest, by the names of the core extracted whole
.ic v(xcore.xalln_sync_master)=0 v(xcore.xalln_en_sync)=0 v(xcore.xallp_sync_master)=0 v(xcore.xallp_en_sync)=0 v(xcore.xsingle_sync_master)=0 v(xcore.xsingle_en_sync)=0

.tran 20p 160n ; seven rises of ring_allp at ss_cold, its slowest over corners and crossings, end near 148 ns

.control
save v(VDD) v(en0) v(en1) v(en2) v(sliced)
set names = ( alln allp single )
foreach index 0 1 2
  alterparam ring = $index
  reset
  run

  * enable to the first edge at sliced, and the ring frequency over five periods
  let half = v(VDD)[0] / 2
  let enabled = -1
  let first_edge = -1
  let second_rise = -1
  let seventh_rise = -1
  meas tran enabled when v(en$index)=$&half rise=1
  meas tran first_edge when v(sliced)=$&half cross=1 td=5n
  meas tran second_rise when v(sliced)=$&half rise=2 td=5n
  meas tran seventh_rise when v(sliced)=$&half rise=7 td=5n
  if enabled < 0 | first_edge < 0 | second_rise < 0 | seventh_rise < 0
    echo "error: ring $index gave fewer than seven rises at sliced"
    quit 1
  end
  let first_edge_ns = (first_edge - enabled) * 1e9
  let mhz = 5 / (seventh_rise - second_rise) / 1e6
  let number = $index + 1
  echo "* ring_$names[$&number]"
  echo "first_edge_ns = $&first_edge_ns"
  echo "$names[$&number]_mhz = $&mhz"
end
.endc
.end
