rings: free-running frequency of each ring at its tap, and its signed trap sensitivity

* ring under test, 0 alln, 1 allp, 2 single, and the step between its trap ports
.param ring=0 dv=0

* the chain of the core with its wire load
.include $ROOT/benches/wire_load.inc
.include $ROOT/benches/chain.inc

* Tight truncation control with a 50 ps cap, as in the trap bench, keeps the edge
* times to well under a picosecond without a fixed small step.
.option trtol=1

.control
save v(VDD) v(tap_alln) v(tap_allp) v(tap_single) v(xalln.n3) v(xallp.n3) v(xsingle.x)
set wr_singlescale
set wr_vecnames

* ALL rings: six periods from the second tap rise, free-running and then with a 10 mV
* trap step on the same sample. ring_allp is slowest at ss_cold (51 MHz) over the corners and
* crossings, where rise 8 comes near 160 ns, so 200 ns leaves two periods.
let periods = 6
let index = 0
foreach name alln allp
  alterparam ring = $&index
  let index = index + 1
  foreach step 0 0.01
    alterparam dv = $step
    reset
    tran 5p 200n 0 50p
    let half = v(VDD)[0] / 2
    let first = -1
    let last = -1
    meas tran first when v(tap_{$name})=$&half rise=2
    meas tran last when v(tap_{$name})=$&half rise=8
    if first < 0 | last < 0
      echo "error: ring_{$name} gave fewer than 8 tap rises"
      quit 1
    end
    if $step = 0
      set free_plot = $curplot
      wrdata ring_{$name}.dat v(VDD) v(x{$name}.n3) v(tap_{$name})
    end
  end

  let free_hz = periods / ({$free_plot}.last - {$free_plot}.first)
  let trapped_hz = periods / (last - first)
  let mhz = free_hz / 1e6
  let sensitivity_pct = 100 * (free_hz - trapped_hz) / free_hz
  echo "* ring_{$name}, trap pair at its stage 1, 10 mV"
  echo "{$name}_mhz = $&mhz"
  echo "{$name}_sensitivity_pct = $&sensitivity_pct"
end

* ring_single free-running over ten periods; its trap sensitivity is the trap bench's
* ring_single is slowest at slow_hot (157 MHz), where rise 12 comes near 78 ns
alterparam ring = 2
alterparam dv = 0
reset
tran 5p 95n 0 50p
let half = v(VDD)[0] / 2
let first = -1
let last = -1
meas tran first when v(tap_single)=$&half rise=2
meas tran last when v(tap_single)=$&half rise=12
if first < 0 | last < 0
  echo "error: ring_single gave fewer than 12 tap rises"
  quit 1
end
wrdata ring_single.dat v(VDD) v(xsingle.x) v(tap_single)
let mhz = 10 / (last - first) / 1e6
echo "* ring_single"
echo "single_mhz = $&mhz"
.endc
.end
