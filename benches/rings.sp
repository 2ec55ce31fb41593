rings: free-running frequency of each ring at its tap

.include $ROOT/analog/homtrap_core.spice
.include $ROOT/benches/one_ring.inc

.tran 20p 200n

.control
save v(VDD) v(xcore.tap_alln) v(xcore.tap_allp) v(xcore.tap_single)
+ v(xcore.xalln.n3) v(xcore.xallp.n3) v(xcore.xsingle.x)
set wr_singlescale
set wr_vecnames

* resistor-loaded node plotted for each ring
set nodes = ( n3 n3 x )
let number = 0
foreach name alln allp single
  alterparam ring = $&number
  reset
  run
  let number = number + 1

  * 8 periods after the first 20 ns
  let half = v(VDD)[0] / 2
  let first = -1
  let last = -1
  meas tran first when v(xcore.tap_{$name})=$&half rise=1 td=20n
  meas tran last when v(xcore.tap_{$name})=$&half rise=9 td=20n
  if first < 0 | last < 0
    echo "error: ring_{$name} gave fewer than 9 edges"
    quit 1
  end
  let mhz = 8 / (last - first) / 1e6
  echo "{$name}_mhz = $&mhz"
  wrdata ring_{$name}.dat v(VDD) v(xcore.x{$name}.$nodes[$&number]) v(xcore.tap_{$name})
end
.endc
.end
