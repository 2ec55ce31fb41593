stop: a ring stopped across the phases of its tap, the narrowest pulse of sliced

* The logic gates the ring off at the end of each window, at a phase of the ring that is
* random against its clock. The ring's stop flip-flop samples the enable once a tap period,
* so the number of sliced crossings changes at one phase of the period, and only a drop near
* that phase can meet the flip-flop's sampling edge; a drop at any other phase stops the ring
* at the same point of its cycle. The enable is dropped at steps of an eighth of a period until
* the count changes, then the drop is bisected between the last two steps down to 0.01 ps,
* where a stop that cuts an edge in flight would give its narrowest pulse.

* ring under test, 0 alln, 1 allp, 2 single, 3 single_p, and the time the enable falls at its source
.param ring=0
.csparam ring={ring}
.param t_stop_ps=1000000
.param t_stop_fs=0

* A configuration that lists these cells drops the includes and supplies its own.
.include $ROOT/analog/stop_sync.spice
.include $ROOT/analog/ring_alln.spice
.include $ROOT/analog/ring_allp.spice
.include $ROOT/analog/ring_single.spice
.include $ROOT/analog/ring_single_p.spice
.include $ROOT/analog/selector.spice
.include $ROOT/analog/slicer.spice

* wires between the blocks, as in the core
.include $ROOT/benches/wire_load.inc

* Only the chain under test is built, so that a run spends no time on the other one.
.if (ring < 3)

* the core's rings, each trap pair joined as in the core
xalln en0 tap_alln trap_alln trap_alln VDD VSS ring_alln
xallp en1 tap_allp trap_allp trap_allp VDD VSS ring_allp
xsingle en2 tap_single trap_single trap_single VDD VSS ring_single

* selector and slicer
xselector tap_alln tap_allp tap_single sel0 sel1 sel2 slicer_in VDD VSS selector
xslicer slicer_in clear count_clk sliced VDD VSS slicer

* wires between the blocks
xwires tap_alln tap_allp tap_single slicer_in sliced VSS wire_load

* first counter stage and its clock wire
xcounter bit0 bit0_b count_clk bit0_b VDD VDD VSS sg13g2_dfrbp_1
cwire count_clk VSS 5f

* stop flip-flops and rings at rest, as the logic leaves them between windows
.ic v(xalln.sync_master)=0 v(xalln.en_sync)=0 v(xallp.sync_master)=0 v(xallp.en_sync)=0 v(xsingle.sync_master)=0 v(xsingle.en_sync)=0

.else

* ring_single_p on the single input of its own selector and slicer, the other inputs where
* ring_alln's and ring_allp's taps rest
xsingle_p en3 tap_p trap_p trap_p VDD VSS ring_single_p
xselector_p VSS VDD tap_p VSS VSS sel3 slicer_in_p VDD VSS selector
xslicer_p slicer_in_p clear count_clk_p sliced_p VDD VSS slicer
xwires_p VSS VDD tap_p slicer_in_p sliced_p VSS wire_load
xcounter_p bit0_p bit0_b_p count_clk_p bit0_b_p VDD VDD VSS sg13g2_dfrbp_1
cwire_p count_clk_p VSS 5f

* its stop flip-flop and ring at rest
.ic v(xsingle_p.sync_master)=0 v(xsingle_p.en_sync)=0

.endif

* supply
vdd VDD 0 {vdd}
vss VSS 0 0

* the stop time in whole picoseconds and femtoseconds, each well inside the digits that the control block passes
.param t_stop={t_stop_ps*1e-12 + t_stop_fs*1e-15}

* controls through kit buffers: selected, clear released, enabled, and the enable dropped at t_stop
vsel0 sel0_src 0 pwl(0 0 1n 0 1.1n {ring==0 ? vdd : 0})
vsel1 sel1_src 0 pwl(0 0 1n 0 1.1n {ring==1 ? vdd : 0})
vsel2 sel2_src 0 pwl(0 0 1n 0 1.1n {ring==2 ? vdd : 0})
vsel3 sel3_src 0 pwl(0 0 1n 0 1.1n {ring==3 ? vdd : 0})
ven0 en0_src 0 pwl(0 0 4n 0 4.1n {ring==0 ? vdd : 0} {t_stop} {ring==0 ? vdd : 0} {t_stop+100p} 0)
ven1 en1_src 0 pwl(0 0 4n 0 4.1n {ring==1 ? vdd : 0} {t_stop} {ring==1 ? vdd : 0} {t_stop+100p} 0)
ven2 en2_src 0 pwl(0 0 4n 0 4.1n {ring==2 ? vdd : 0} {t_stop} {ring==2 ? vdd : 0} {t_stop+100p} 0)
ven3 en3_src 0 pwl(0 0 4n 0 4.1n {ring==3 ? vdd : 0} {t_stop} {ring==3 ? vdd : 0} {t_stop+100p} 0)
vclear clear_src 0 pwl(0 {vdd} 3n {vdd} 3.1n 0)
xbsel0 sel0 sel0_src VDD VSS sg13g2_buf_1
xbsel1 sel1 sel1_src VDD VSS sg13g2_buf_1
xbsel2 sel2 sel2_src VDD VSS sg13g2_buf_1
xbsel3 sel3 sel3_src VDD VSS sg13g2_buf_1
xben0 en0 en0_src VDD VSS sg13g2_buf_1
xben1 en1 en1_src VDD VSS sg13g2_buf_1
xben2 en2 en2_src VDD VSS sg13g2_buf_1
xben3 en3 en3_src VDD VSS sg13g2_buf_1
xbclear clear clear_src VDD VSS sg13g2_buf_1

.options klu

* The runs are started from the control block, each as long as its stop needs. A 50 ps step
* takes 54% of the CPU time of a 20 ps step on ring_alln and 83% on ring_single, and the narrowest
* pulses moved by 7.4 ps at most between them (tt, extracted); the edges still take the steps that
* the truncation error asks for.
.tran 50p 1n

.control
set steps = 8
if ring = 3
  set output = sliced_p
else
  set output = sliced
end
save v(vdd) v($output)

* Vectors that outlive a run are made in the const plot, and each run's figures come back
* through shell variables, after which its plot is destroyed.

* A run with the ring left on gives the tap period and the time of the third crossing. The
* fifth crossing comes latest for ring_allp at ss_cold, at 53 ns, so 80 ns leaves a period.
tran 50p 80n
let half = v(vdd)[0] / 2
let out = v($output)
let cross3 = -1
let cross5 = -1
meas tran cross3 when out=$&half td=3.5n cross=3
meas tran cross5 when out=$&half td=3.5n cross=5
if cross3 < 0 | cross5 < 0
  echo "error: sliced crossed fewer than 5 times in the run with the ring left on"
  quit 1
end
let period_ps = (cross5 - cross3) * 1e12
let first_ps = cross3 * 1e12
set period_ps = $&period_ps
set first_ps = $&first_ps
destroy all
setplot const

* First the stop steps across the tap period from the third crossing, then it is bisected
* between the first two neighbouring steps whose crossing counts differ. Each run counts the
* crossings of sliced after clear and measures every pulse between two of them.
let period = $period_ps
let first = $first_ps
let narrowest = 1e6
let narrowest_t = 0
let latest = 0
let runs = 1
let k = 0
let previous_count = -1
let previous_t = 0
let low_t = 0
let high_t = 0
let low_count = -1
let bisecting = 0
let searching = 1
while searching
  * t and the times here in picoseconds
  if bisecting
    let t = (low_t + high_t) / 2
  else
    let t = first + k * period / $steps
  end
  let t_ps = floor(t)
  let t_fs = (t - t_ps) * 1000
  alterparam t_stop_ps = $&t_ps
  alterparam t_stop_fs = $&t_fs
  reset
  let t_end = (t + period) * 1e-12 + 12e-9
  tran 50p $&t_end

  let half = v(vdd)[0] / 2
  let out = v($output)
  let points = length(time)
  let later = time[1,points-1]
  let high = out gt half
  let kept = later gt 3.5e-9
  * the mean of a 0/1 vector times its length, rounded, as the product can fall a hair above a whole count
  let count = floor(mean(kept * abs(high[1,points-1] - high[0,points-2])) * (points - 1) + 0.5)
  let run_narrowest = 1e6
  let j = 1
  while j lt count
    let next = j + 1
    let width = 1
    meas tran width trig out val=$&half td=3.5n cross=$&j targ out val=$&half td=3.5n cross=$&next
    if width * 1e12 lt run_narrowest
      let run_narrowest = width * 1e12
    end
    let j = j + 1
  end
  let last_crossing = 0
  meas tran last_crossing when out=$&half td=3.5n cross=last
  let latency_ps = last_crossing * 1e12 - t
  set count = $&count
  set run_narrowest = $&run_narrowest
  set latency_ps = $&latency_ps
  destroy all
  setplot const

  let count = $count
  if $run_narrowest lt narrowest
    let narrowest = $run_narrowest
    let narrowest_t = t
  end
  if $latency_ps gt latest
    let latest = $latency_ps
  end
  let runs = runs + 1
  if bisecting
    if count eq low_count
      let low_t = t
    else
      let high_t = t
    end
    if high_t - low_t lt 0.01
      let searching = 0
    end
  else
    if previous_count ge 0 & count ne previous_count
      let low_t = previous_t
      let high_t = t
      let low_count = previous_count
      let bisecting = 1
    end
    let previous_count = count
    let previous_t = t
    let k = k + 1
    if k gt $steps & bisecting eq 0
      echo "error: no step across the tap period changed the crossing count"
      let narrowest = 0
      let searching = 0
    end
  end
end

let stop_ns = narrowest_t / 1000
echo "* ring $&ring: $&runs runs, tap period $period_ps ps, narrowest with the enable source falling at $&stop_ns ns"
let latest_ns = latest / 1000
echo "* the last crossing of sliced after the enable source falls, latest of the runs"
echo "stop_latency_ns = $&latest_ns"
echo "narrowest_pulse_ps = $&narrowest"
.endc
.end
