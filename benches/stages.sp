stages: every stage delay of the ALL rings, each ring loaded as in the core

* rings, each trap pair joined as in the core
xalln en_alln tap_alln trap_alln trap_alln VDD VSS ring_alln
xallp en_allp tap_allp trap_allp trap_allp VDD VSS ring_allp
* stop flip-flops and rings at rest, as the logic leaves them between windows
.ic v(xalln.sync_master)=0 v(xalln.en_sync)=0 v(xallp.sync_master)=0 v(xallp.en_sync)=0

* each tap into a selector of its own that selects it, the other inputs where idle rings leave them
.include $ROOT/analog/selector.spice
xselector_alln tap_alln VDD VSS sel_on sel_off sel_off selected_alln VDD VSS selector
xselector_allp VSS tap_allp VSS sel_off sel_on sel_off selected_allp VDD VSS selector

* wires to the selector and beyond, as in the core
.include $ROOT/benches/wire_load.inc
xwires_alln tap_alln VSS VSS selected_alln VSS VSS wire_load
xwires_allp VSS tap_allp VSS selected_allp VSS VSS wire_load

* supply
vdd VDD 0 {vdd}
vss VSS 0 0

* controls through kit buffers, both rings enabled at 2 ns
vsel_on sel_on_src 0 {vdd}
vsel_off sel_off_src 0 0
ven en_src 0 pwl(0 0 2n 0 2.1n {vdd})
xbsel_on sel_on sel_on_src VDD VSS sg13g2_buf_1
xbsel_off sel_off sel_off_src VDD VSS sg13g2_buf_1
xben_alln en_alln en_src VDD VSS sg13g2_buf_1
xben_allp en_allp en_src VDD VSS sg13g2_buf_1

* Tight truncation control with a 50 ps cap, as in the rings bench, keeps the edge
* times to well under a picosecond. ring_allp at ss_cold, its slowest over the corners and
* crossings, reaches the last edge measured near 102 ns, so 125 ns leaves a period.
.option trtol=1
.tran 5p 125n 0 50p

.control
save v(VDD) v(xalln.n1) v(xalln.n2) v(xalln.n3) v(xalln.n4) v(trap_alln)
+ v(xallp.n1) v(xallp.n2) v(xallp.n3) v(xallp.n4) v(trap_allp)
run

* Every edge is taken at VDD/2. Stage k's delay is its rise delay plus its fall delay, from
* node k-1 (node 5, the trap pair, before stage 1) to node k. That is twice the step in a
* node's mean edge time, its rises and falls averaged over three periods, from node k-1 to
* node k, modulo half a period, so an output that crosses before its input does is still
* paired right. The five stage delays then add up to one period.
let half = v(VDD)[0] / 2
let periods = 3
let limit_pct = 5
let worst_both = 0
foreach ring alln allp
  let node1 = v(x{$ring}.n1)
  let node2 = v(x{$ring}.n2)
  let node3 = v(x{$ring}.n3)
  let node4 = v(x{$ring}.n4)
  let node5 = v(trap_{$ring})

  * two periods of start-up, then the period from node 5
  let start = -1
  let first = -1
  let final = -1
  meas tran start when node5=$&half rise=2
  meas tran first when node5=$&half rise=1 td=$&start
  meas tran final when node5=$&half rise=4 td=$&start
  if start lt 0 | first le start | final le first
    echo "error: ring_{$ring} gave too few rises of node 5"
    quit 1
  end
  let period = (final - first) / periods

  * mean edge time of each node
  foreach stage 1 2 3 4 5
    let edges = 0
    foreach index 1 2 3
      let rise = -1
      let fall = -1
      meas tran rise when node$stage=$&half rise=$index td=$&start
      meas tran fall when node$stage=$&half fall=$index td=$&start
      if rise le start | fall le start
        echo "error: ring_{$ring} missed an edge of node $stage"
        quit 1
      end
      let edges = edges + rise + fall
    end
    let mean_edge$stage = edges / (2 * periods)
  end

  * stage delays
  let previous = mean_edge5
  let total = 0
  foreach stage 1 2 3 4 5
    let step = mean_edge$stage - previous
    let delay$stage = 2 * (step - period / 2 * floor(step / (period / 2)))
    let total = total + delay$stage
    let previous = mean_edge$stage
  end
  if abs(total - period) gt 0.01 * period
    echo "error: ring_{$ring} stage delays do not add up to its period"
    quit 1
  end

  let mean_delay = total / 5
  let worst_stage_pct = 0
  echo "* ring_{$ring}, stage delays at VDD/2 over $&periods periods"
  foreach stage 1 2 3 4 5
    let stage_ps = delay$stage * 1e12
    let deviation = 100 * abs(delay$stage - mean_delay) / mean_delay
    if deviation gt worst_stage_pct
      let worst_stage_pct = deviation
    end
    echo "{$ring}_stage{$stage}_ps = $&stage_ps"
  end
  let mhz = 1e-6 / period
  echo "{$ring}_mhz = $&mhz"
  echo "{$ring}_worst_stage_pct = $&worst_stage_pct"
  if worst_stage_pct gt worst_both
    let worst_both = worst_stage_pct
  end
end

* The row reads this one figure, the worst over both rings.
echo "* limit: every stage delay within $&limit_pct % of its ring's mean"
echo "worst_stage_pct = $&worst_both"
.endc
.end
