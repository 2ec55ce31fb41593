edges: each ring through the selector, slicer and toggle

* ring under test, 0 alln, 1 allp, 2 single
.param ring=0

* rings, each trap pair joined as in the core
xalln en0 tap_alln trap_alln trap_alln VDD VSS ring_alln
xallp en1 tap_allp trap_allp trap_allp VDD VSS ring_allp
xsingle en2 tap_single trap_single trap_single VDD VSS ring_single
* stop flip-flops and rings at rest, as the logic leaves them between windows
.ic v(xalln.sync_master)=0 v(xalln.en_sync)=0 v(xallp.sync_master)=0 v(xallp.en_sync)=0 v(xsingle.sync_master)=0 v(xsingle.en_sync)=0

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

* controls through kit buffers
* Select first, then release clear, then enable, as the window logic does.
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

* KLU solver
.options klu

* 100 ns of ring after the enable, two count_clk periods of ring_allp at ss_cold
* A 50 ps step and trtol 14 in place of a 20 ps step halve the CPU time with KLU. Against a
* 2 ps step at six points the widths moved by 16 ps at most (5 ps before), the count_clk duty
* by 0.0013 (0.0003) and the cleared level by 0.17 mV (0.05 mV).
.option trtol=14
.tran 50p 104n

.control
save v(vdd) v(sliced) v(count_clk)

foreach index 0 1 2
  alterparam ring = $index
  reset
  run

  * every rise of sliced after clear must give one count_clk edge
  * Rises in the last nanosecond are left out, and count_clk edges are counted up to the
  * next rise after the last one kept, or the end of the run. A fixed window missed the
  * last edge where the toggle took 0.72 ns (ss, -40 C, 1.08 V, extracted).
  let half = v(vdd)[0] / 2
  let points = length(time)
  let later = time[1,points-1]
  let sliced_high = v(sliced) gt half
  let clock_high = v(count_clk) gt half
  let kept = (later gt 3.5e-9) * (later lt 103e-9)
  let every_rise = sliced_high[1,points-1] gt sliced_high[0,points-2]
  let sliced_rises = kept * every_rise
  let last_rise = vecmax(sliced_rises * later)
  let next_rise = vecmin(later + 1 - every_rise * (later gt last_rise))
  let clock_steps = (later lt next_rise) * abs(clock_high[1,points-1] - clock_high[0,points-2])
  let toggle_misses = mean(sliced_rises) * (points - 1) - mean(clock_steps) * (points - 1)

  * count_clk low and still under clear
  meas tran cleared_max max v(count_clk) from=0.5n to=3n

  * a few pulse widths of sliced, and the count_clk duty
  let high_width = -1
  let low_width = -1
  let clock_high_width = -1
  let clock_period = -1
  meas tran high_width trig v(sliced) val=$&half rise=2 targ v(sliced) val=$&half fall=2
  meas tran low_width trig v(sliced) val=$&half fall=2 targ v(sliced) val=$&half rise=3
  meas tran clock_high_width trig v(count_clk) val=$&half rise=1 targ v(count_clk) val=$&half fall=1
  meas tran clock_period trig v(count_clk) val=$&half rise=1 targ v(count_clk) val=$&half rise=2

  if clock_period gt 0 & high_width gt 0 & low_width gt 0
    let high_ps = high_width * 1e12
    let low_ps = low_width * 1e12
    let clock_duty = clock_high_width / clock_period
  else
    echo "error: count_clk or sliced did not toggle"
    let high_ps = 0
    let low_ps = 0
    let clock_duty = 0
    let toggle_misses = -1
  end

  if $index = 0
    set ring_name = alln
  end
  if $index = 1
    set ring_name = allp
  end
  if $index = 2
    set ring_name = single
  end
  echo "* $ring_name"
  echo "sliced_high_ps = $&high_ps"
  echo "sliced_low_ps = $&low_ps"
  echo "toggle_misses = $&toggle_misses"
  echo "count_clk_duty = $&clock_duty"
  echo "cleared_count_clk_v = $&cleared_max"

  set wr_singlescale
  set wr_vecnames
  wrdata sliced_{$ring_name}.dat v(vdd) v(sliced)
end
.endc
.end
