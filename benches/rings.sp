rings: free-running frequency of each ring at its tap, and its signed trap sensitivity

* ring under test, 0 alln, 1 allp, 2 single, and the step between its trap ports
.param ring=0 dv=0

* rings with their trap steps
* A captured electron raises an nMOS threshold, so gate = drive - dv. A captured hole
* raises the pMOS threshold's magnitude, so in ring_allp gate = drive + dv.
xalln en0 tap_alln drive_alln gate_alln VDD VSS ring_alln
vtrap_alln drive_alln gate_alln {ring==0 ? dv : 0}
xallp en1 tap_allp drive_allp gate_allp VDD VSS ring_allp
vtrap_allp gate_allp drive_allp {ring==1 ? dv : 0}
xsingle en2 tap_single drive_single gate_single VDD VSS ring_single
vtrap_single drive_single gate_single {ring==2 ? dv : 0}

* selector and slicer
xselector tap_alln tap_allp tap_single sel0 sel1 sel2 slicer_in VDD VSS selector
xslicer slicer_in clear count_clk sliced VDD VSS slicer

* wires between the blocks, as in the core
.include $ROOT/benches/wire_load.inc
xwires tap_alln tap_allp tap_single slicer_in sliced VSS wire_load

* first counter stage and its clock wire
xcounter bit0 bit0_b count_clk bit0_b VDD VDD VSS sg13g2_dfrbp_1
cwire count_clk VSS 5f

* supply
vdd VDD 0 {vdd}
vss VSS 0 0

* controls through kit buffers, selected first, then clear released, then enabled
vsel0 sel0_src 0 pwl(0 0 1n 0 1.1n {ring==0 ? vdd : 0})
vsel1 sel1_src 0 pwl(0 0 1n 0 1.1n {ring==1 ? vdd : 0})
vsel2 sel2_src 0 pwl(0 0 1n 0 1.1n {ring==2 ? vdd : 0})
ven0 en0_src 0 pwl(0 0 4n 0 4.1n {ring==0 ? vdd : 0})
ven1 en1_src 0 pwl(0 0 4n 0 4.1n {ring==1 ? vdd : 0})
ven2 en2_src 0 pwl(0 0 4n 0 4.1n {ring==2 ? vdd : 0})
vclear clear_src 0 pwl(0 {vdd} 3n {vdd} 3.1n 0)
xbsel0 sel0 sel0_src VDD VSS sg13g2_buf_1
xbsel1 sel1 sel1_src VDD VSS sg13g2_buf_1
xbsel2 sel2 sel2_src VDD VSS sg13g2_buf_1
xben0 en0 en0_src VDD VSS sg13g2_buf_1
xben1 en1 en1_src VDD VSS sg13g2_buf_1
xben2 en2 en2_src VDD VSS sg13g2_buf_1
xbclear clear clear_src VDD VSS sg13g2_buf_1

* Tight truncation control with a 50 ps cap, as in the trap bench, keeps the edge
* times to well under a picosecond without a fixed small step.
* Tight truncation control with a 50 ps cap, as in the trap bench, keeps the edge
* times to well under a picosecond without a fixed small step.
.option trtol=1

.control
save v(VDD) v(tap_alln) v(tap_allp) v(tap_single) v(xalln.n3) v(xallp.n3) v(xsingle.x)
set wr_singlescale
set wr_vecnames

* ALL rings: six periods from the second tap rise, free-running and then with a 10 mV
* trap step on the same sample, and a run long enough for them at the slowest corner
let periods = 6
let index = 0
foreach name alln allp
  alterparam ring = $&index
  let index = index + 1
  foreach step 0 0.01
    alterparam dv = $step
    reset
    tran 5p 150n 0 50p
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
alterparam ring = 2
alterparam dv = 0
reset
tran 5p 80n 0 50p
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
