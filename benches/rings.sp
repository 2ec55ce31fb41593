rings: free-running frequency of each ring at its tap

.include $ROOT/analog/homtrap_core.spice
.include $ROOT/benches/one_ring.inc

.tran 20p 200n

.control
save v(VDD) v(xcore.tap_alln) v(xcore.tap_allp) v(xcore.tap_single)
+ v(xcore.xalln.n3) v(xcore.xallp.n3) v(xcore.xsingle.x)
set wr_singlescale
set wr_vecnames
foreach index 0 1 2
  alterparam ring = $index
  reset
  run

  * 8 periods after the first 20 ns
  let half = v(VDD)[0] / 2
  let first = -1
  let last = -1
  if $index = 0
    meas tran first when v(xcore.tap_alln)=$&half rise=1 td=20n
    meas tran last when v(xcore.tap_alln)=$&half rise=9 td=20n
  end
  if $index = 1
    meas tran first when v(xcore.tap_allp)=$&half rise=1 td=20n
    meas tran last when v(xcore.tap_allp)=$&half rise=9 td=20n
  end
  if $index = 2
    meas tran first when v(xcore.tap_single)=$&half rise=1 td=20n
    meas tran last when v(xcore.tap_single)=$&half rise=9 td=20n
  end
  if first < 0 | last < 0
    echo "error: ring $index gave fewer than 9 edges"
    quit 1
  end
  let mhz = 8 / (last - first) / 1e6
  if $index = 0
    echo "alln_mhz = $&mhz"
    wrdata ring_alln.dat v(VDD) v(xcore.xalln.n3) v(xcore.tap_alln)
  end
  if $index = 1
    echo "allp_mhz = $&mhz"
    wrdata ring_allp.dat v(VDD) v(xcore.xallp.n3) v(xcore.tap_allp)
  end
  if $index = 2
    echo "single_mhz = $&mhz"
    wrdata ring_single.dat v(VDD) v(xcore.xsingle.x) v(xcore.tap_single)
  end
end
.endc
.end
