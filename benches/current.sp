current: supply current of homtrap_core with each ring running

.include $ROOT/analog/homtrap_core.spice
.include $ROOT/benches/one_ring.inc
* stop flip-flops and rings at rest, as the logic leaves them between windows
.ic v(xcore.xalln.sync_master)=0 v(xcore.xalln.en_sync)=0 v(xcore.xallp.sync_master)=0 v(xcore.xallp.en_sync)=0 v(xcore.xsingle.sync_master)=0 v(xcore.xsingle.en_sync)=0

* wires between the blocks
.include $ROOT/benches/wire_load.inc
xwires tap_alln tap_allp tap_single selected sliced VSS wire_load

.tran 50p 80n

.control
save v(VDD) i(vcore)
foreach index 0 1 2
  alterparam ring = $index
  reset
  run

  * averaged over 40 ns of steady running
  let active = -1
  meas tran active avg i(vcore) from=30n to=70n
  if active > 0
    echo "error: no current drawn"
    quit 1
  end
  let active_ua = -active * 1e6
  echo "* ring $index"
  echo "active_ua = $&active_ua"
end
.endc
.end
