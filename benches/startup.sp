startup: enable to first slicer edge, each ring from the disabled state

.include $ROOT/analog/homtrap_core.spice
.include $ROOT/benches/one_ring.inc
* stop flip-flops and rings at rest, as the logic leaves them between windows
.ic v(xcore.xalln.sync_master)=0 v(xcore.xalln.en_sync)=0 v(xcore.xallp.sync_master)=0 v(xcore.xallp.en_sync)=0 v(xcore.xsingle.sync_master)=0 v(xcore.xsingle.en_sync)=0

* wires between the blocks
.include $ROOT/benches/wire_load.inc
xwires tap_alln tap_allp tap_single selected sliced VSS wire_load

.tran 20p 70n

.control
save v(VDD) v(en0) v(en1) v(en2) v(sliced)
foreach index 0 1 2
  alterparam ring = $index
  reset
  run

  * A failed measure keeps its old value, so each starts from one it cannot take.
  let half = v(VDD)[0] / 2
  let enabled = -1
  let first_edge = -1
  meas tran enabled when v(en$index)=$&half rise=1
  meas tran first_edge when v(sliced)=$&half cross=1 td=5n
  if enabled < 0 | first_edge < 0
    echo "error: ring $index never reached the slicer"
    quit 1
  end
  let first_edge_ns = (first_edge - enabled) * 1e9
  echo "* ring $index"
  echo "first_edge_ns = $&first_edge_ns"
end
.endc
.end
