jitter: timing jitter of each ring from .noise at its switching points, and the resolution of a 50 us window

* which rings run in the transient, 0 both ALL rings, 1 ring_single
.param run=0

* rings for the edge slopes, each trap pair joined as in the core
xalln en0 tap_alln drive_alln drive_alln VDD VSS ring_alln
xallp en1 tap_allp drive_allp drive_allp VDD VSS ring_allp
xsingle en2 tap_single drive_single drive_single VDD VSS ring_single
* stop flip-flops and rings at rest, as the logic leaves them between windows
.ic v(xalln.sync_master)=0 v(xalln.en_sync)=0 v(xallp.sync_master)=0 v(xallp.en_sync)=0 v(xsingle.sync_master)=0 v(xsingle.en_sync)=0

* selector and slicer
xselector tap_alln tap_allp tap_single sel0 sel1 sel2 slicer_in VDD VSS selector
xslicer slicer_in clear count_clk sliced VDD VSS slicer

* wires between the blocks, as in the core
.include $ROOT/benches/wire_load.inc
xwires tap_alln tap_allp tap_single slicer_in sliced VSS wire_load

* The counter's clock pin is a plain 5 fF, as in the trap bench, because nothing past
* the slicer reaches a ring.
cwire count_clk VSS 5f

* supply
vdd VDD 0 {vdd}
vss VSS 0 0

* controls through kit buffers
* The ALL rings run together with ring_alln selected. Their taps hang outside their
* loops, so the selector state does not reach the nodes that set the jitter.
vsel0 sel0_src 0 pwl(0 0 1n 0 1.1n {run==0 ? vdd : 0})
vsel2 sel2_src 0 pwl(0 0 1n 0 1.1n {run==1 ? vdd : 0})
ven0 en0_src 0 pwl(0 0 4n 0 4.1n {run==0 ? vdd : 0})
ven1 en1_src 0 pwl(0 0 4n 0 4.1n {run==0 ? vdd : 0})
ven2 en2_src 0 pwl(0 0 4n 0 4.1n {run==1 ? vdd : 0})
vclear clear_src 0 pwl(0 {vdd} 3n {vdd} 3.1n 0)
xbsel0 sel0 sel0_src VDD VSS sg13g2_buf_1
xbsel1 sel1 VSS VDD VSS sg13g2_buf_1
xbsel2 sel2 sel2_src VDD VSS sg13g2_buf_1
xben0 en0 en0_src VDD VSS sg13g2_buf_1
xben1 en1 en1_src VDD VSS sg13g2_buf_1
xben2 en2 en2_src VDD VSS sg13g2_buf_1
xbclear clear clear_src VDD VSS sg13g2_buf_1

* test copies of single stages
* An extracted ring cannot be cut open at an inner node, so every stage is copied
* here from its schematic in analog/, device for device and size for size, and is
* loaded by a copy of the stage that follows it. A resize in a ring must be made here
* too. Enable nets are tied to their enabled levels. The rings above stay disabled
* while these are biased, so they add no noise.
.subckt jitter_single_x in out VDD VSS
xr VDD out VSS rppd w=0.5u l=288u b=0
xdut out in VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends
.subckt jitter_single_tap in out VDD VSS
xtp out in VDD VDD sg13_lv_pmos w=0.5u l=0.4u
xtn out in VSS VSS sg13_lv_nmos w=2u l=0.4u
.ends
.subckt jitter_single_second in out VDD VSS
xap out in VDD VDD sg13_lv_pmos w=1.5u l=0.13u
xan out in VSS VSS sg13_lv_nmos w=0.4u l=0.9u
.ends
.subckt jitter_single_nand in out VDD VSS
xnp1 out VDD VDD VDD sg13_lv_pmos w=1.5u l=0.13u
xnp2 out in VDD VDD sg13_lv_pmos w=1.5u l=0.13u
xnn1 out VDD nm VSS sg13_lv_nmos w=1.5u l=0.13u
xnn2 nm in VSS VSS sg13_lv_nmos w=1.5u l=0.13u
.ends
.subckt jitter_single_driver in out VDD VSS
xgp out in VDD VDD sg13_lv_pmos w=0.35u l=2.2u
xgn out in VSS VSS sg13_lv_nmos w=1.5u l=0.13u
.ends
.subckt jitter_alln_stage in out VDD VSS
xr VDD out VSS rppd w=0.5u l=288u b=0
xd out in s VSS sg13_lv_nmos w=0.15u l=0.13u
xe s VDD VSS VSS sg13_lv_nmos w=2u l=0.13u
.ends
.subckt jitter_alln_tap in VDD VSS
xtp tapb in VDD VDD sg13_lv_pmos w=0.15u l=0.4u
xtn tapb in VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xbp tap tapb VDD VDD sg13_lv_pmos w=1.2u l=0.13u
xbn tap tapb VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ends
.subckt jitter_allp_stage in out VDD VSS
xr out VSS VSS rppd w=0.5u l=288u b=0
xd out in s VDD sg13_lv_pmos w=0.15u l=0.13u
xe s VSS VDD VDD sg13_lv_pmos w=2u l=0.13u
.ends
.subckt jitter_allp_tap in VDD VSS
xtp tapb in VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xtn tapb in VSS VSS sg13_lv_nmos w=0.15u l=0.4u
xbp tap tapb VDD VDD sg13_lv_pmos w=1.2u l=0.13u
xbn tap tapb VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ends

* test stage inputs
* One sweep source moves every input together to find the switching points, and a
* series source per input then holds each stage at its own point for .noise.
vsweep sweep 0 dc 0 ac 1
vb_sx in_sx sweep 0
vb_st in_st sweep 0
vb_s2 in_s2 sweep 0
vb_sn in_sn sweep 0
vb_sd in_sd sweep 0
vb_n in_n sweep 0
vb_n3 in_n3 sweep 0
vb_p in_p sweep 0
vb_p3 in_p3 sweep 0

* ring_single stages, each loaded by the next
xsx in_sx out_sx VDD VSS jitter_single_x
xsx_load out_sx load_sx VDD VSS jitter_single_tap
xst in_st out_st VDD VSS jitter_single_tap
xst_load out_st load_st VDD VSS jitter_single_second
xs2 in_s2 out_s2 VDD VSS jitter_single_second
xs2_load out_s2 load_s2 VDD VSS jitter_single_nand
xsn in_sn out_sn VDD VSS jitter_single_nand
xsn_load out_sn load_sn VDD VSS jitter_single_driver
xsd in_sd out_sd VDD VSS jitter_single_driver
xsd_load out_sd load_sd VDD VSS jitter_single_x

* ALL ring stages, each loaded by the next, and stage 3 also by the tap
xn in_n out_n VDD VSS jitter_alln_stage
xn_load out_n load_n VDD VSS jitter_alln_stage
xn3 in_n3 out_n3 VDD VSS jitter_alln_stage
xn3_load out_n3 load_n3 VDD VSS jitter_alln_stage
xn3_tap out_n3 VDD VSS jitter_alln_tap
xp in_p out_p VDD VSS jitter_allp_stage
xp_load out_p load_p VDD VSS jitter_allp_stage
xp3 in_p3 out_p3 VDD VSS jitter_allp_stage
xp3_load out_p3 load_p3 VDD VSS jitter_allp_stage
xp3_tap out_p3 VDD VSS jitter_allp_tap

* bare rppd for the noise check, unbiased, and a copy with 10 mV across for its resistance
vbare bare_head 0 0
xbare bare_head bare_tail VSS rppd w=0.5u l=288u b=0
vohm ohm_head 0 0.01
xohm ohm_head 0 VSS rppd w=0.5u l=288u b=0
btemp celsius 0 v=temper

* KLU breaks .noise in this ngspice (no noise at all comes out), so the sparse solver is set
.options sparse
.option trtol=1

.control
let boltzmann = 1.380649e-23
let window = 50e-6

* the rppd must make noise
* The bare rppd carries no current, so it has no flicker noise and its spot noise at
* 100 kHz, far below its own RC corner, must be the 4kTR of its measured resistance.
let rppd_noise_ratio = 0
op
let ohms = -0.01 / vohm#branch
let kelvin = v(celsius) + 273.15
set opplot = $curplot
noise v(bare_tail) vsweep dec 10 10k 1meg
setplot noise1
let density = onoise_spectrum[10]
let spot_hz = frequency[10]
let rppd_noise_ratio = density^2 / (4 * boltzmann * {$opplot}.kelvin * {$opplot}.ohms)
let rppd_kohm = {$opplot}.ohms / 1e3
echo "* bare rppd (0.5/288 um) at 100 kHz against 4kTR"
echo "rppd_kohm = $&rppd_kohm"
echo "rppd_noise_ratio = $&rppd_noise_ratio"
if rppd_noise_ratio lt 0.5
  echo "error: the rppd is silent in .noise, ratio $&rppd_noise_ratio to 4kTR"
  quit 1
end
if rppd_noise_ratio gt 2
  echo "error: the rppd makes $&rppd_noise_ratio times 4kTR, so its noise model is not understood"
  quit 1
end

* switching points, one sweep for every test stage
* A stage's switching point is where its output equals its input. Each node is then
* timed where it crosses the switching point of the stage that it drives.
setplot $opplot
let top = v(VDD)
dc vsweep 0 $&top 4m
set sweepplot = $curplot
let trip_sx = -1
let trip_st = -1
let trip_s2 = -1
let trip_sn = -1
let trip_sd = -1
let trip_n = -1
let trip_p = -1
meas dc trip_sx when v(out_sx)=v(sweep)
meas dc trip_st when v(out_st)=v(sweep)
meas dc trip_s2 when v(out_s2)=v(sweep)
meas dc trip_sn when v(out_sn)=v(sweep)
meas dc trip_sd when v(out_sd)=v(sweep)
meas dc trip_n when v(out_n)=v(sweep)
meas dc trip_p when v(out_p)=v(sweep)
if trip_sx le 0 | trip_st le 0 | trip_s2 le 0 | trip_sn le 0 | trip_sd le 0 | trip_n le 0 | trip_p le 0
  echo "error: a test stage has no switching point"
  quit 1
end

* input of each test stage that puts its output on the next switching point
let bias_sx = -1
let bias_st = -1
let bias_s2 = -1
let bias_sn = -1
let bias_sd = -1
let bias_n3 = -1
let bias_p3 = -1
meas dc bias_sx when v(out_sx)=$&trip_st
meas dc bias_st when v(out_st)=$&trip_s2
meas dc bias_s2 when v(out_s2)=$&trip_sn
meas dc bias_sn when v(out_sn)=$&trip_sd
meas dc bias_sd when v(out_sd)=$&trip_sx
meas dc bias_n3 when v(out_n3)=$&trip_n
meas dc bias_p3 when v(out_p3)=$&trip_p
if bias_sx le 0 | bias_st le 0 | bias_s2 le 0 | bias_sn le 0 | bias_sd le 0 | bias_n3 le 0 | bias_p3 le 0
  echo "error: a test stage cannot reach the next switching point"
  quit 1
end

* noise at each biased node
* The band starts at 20 kHz, one over the window, because slower noise moves a whole
* window alike and is read as drift, as a trap is. Flicker noise inside the band is
* taken as white, and the node's own RC closes the band long before 100 GHz.
alter vb_sx dc = $&bias_sx
alter vb_st dc = $&bias_st
alter vb_s2 dc = $&bias_s2
alter vb_sn dc = $&bias_sn
alter vb_sd dc = $&bias_sd
alter vb_n dc = $&trip_n
alter vb_n3 dc = $&bias_n3
alter vb_p dc = $&trip_p
alter vb_p3 dc = $&bias_p3
op
echo "* biased test nodes against their targets"
print v(out_sx) v(out_st) v(out_s2) v(out_sn) v(out_sd) v(out_n) v(out_n3) v(out_p) v(out_p3)
setplot const
foreach node sx st s2 sn sd n n3 p p3
  let noise_{$node} = 0
end
foreach node sx st s2 sn sd n n3 p p3
  noise v(out_$node) vsweep dec 10 20k 100g
  set noiseplot = $curplot
  setplot const
  let noise_{$node} = {$noiseplot}.onoise_total
end
foreach node sx st s2 sn sd n n3 p p3
  let value = noise_{$node}
  if value le 0
    echo "error: no noise at test node out_$node"
    quit 1
  end
end

* keep the figures of the sweep and the noise runs through the transients
setplot const
foreach name sx st s2 sn sd n p
  let trip_{$name} = {$sweepplot}.trip_{$name}
end

* edge slopes and periods of the rings, with the trap pairs joined
* A node is timed where it crosses the switching point of the stage it drives, and
* each of its two edges per period adds its noise over its own slope there.
save v(xalln.n1) v(xalln.n2) v(xalln.n3) v(xalln.n4) v(drive_alln)
+ v(xallp.n1) v(xallp.n2) v(xallp.n3) v(xallp.n4) v(drive_allp)
+ v(xsingle.x) v(tap_single) v(xsingle.n3) v(xsingle.n4) v(drive_single)

* ALL rings, five alike stages, the third with the tap
* ring_allp's third rise comes at 57 ns at ss_cold, its slowest over corners and crossings
alterparam run = 0
reset
tran 5p 75n 0 50p
foreach kind n p
  let variance_all{$kind} = 0
  let stage = 0
  let level = trip_{$kind}
  set nodes = ( xall{$kind}.n1 xall{$kind}.n2 xall{$kind}.n3 xall{$kind}.n4 drive_all{$kind} )
  foreach node $nodes
    let stage = stage + 1
    let noise = noise_{$kind} + (stage eq 3) * (noise_{$kind}3 - noise_{$kind})
    let slope = deriv(v($node))
    let rise_slope = 0
    let fall_slope = 0
    meas tran rise_slope find slope when v($node)=$&level rise=2
    meas tran fall_slope find slope when v($node)=$&level fall=2
    if rise_slope le 1e6 | fall_slope ge -1e6
      echo "error: no edge slope on $node"
      quit 1
    end
    let variance_all{$kind} = variance_all{$kind} + noise^2 * (1 / rise_slope^2 + 1 / fall_slope^2)
    let rise_v_per_ns = rise_slope / 1e9
    let fall_v_per_ns = fall_slope / 1e9
    echo "* $node crosses $&level V, $&noise V rms, $&rise_v_per_ns and $&fall_v_per_ns V/ns"
  end
  let first = -1
  let second = -1
  meas tran first when v(xall{$kind}.n1)=$&level rise=2
  meas tran second when v(xall{$kind}.n1)=$&level rise=3
  if first le 0 | second le first
    echo "error: ring_all$kind gave no period"
    quit 1
  end
  let period_all{$kind} = second - first
end
set allplot = $curplot

* ring_single, the resistor-loaded stage and four CMOS stages
* the third rise at 20 ns at ss_cold and near 23 ns at slow_hot, its slowest
alterparam run = 1
reset
tran 5p 30n 0 50p
let variance_single = 0
let stage = 0
set nodes = ( xsingle.x tap_single xsingle.n3 xsingle.n4 drive_single )
foreach node $nodes
  let stage = stage + 1
  let level = (stage eq 1) * trip_st + (stage eq 2) * trip_s2 + (stage eq 3) * trip_sn + (stage eq 4) * trip_sd + (stage eq 5) * trip_sx
  let noise = (stage eq 1) * noise_sx + (stage eq 2) * noise_st + (stage eq 3) * noise_s2 + (stage eq 4) * noise_sn + (stage eq 5) * noise_sd
  let slope = deriv(v($node))
  let rise_slope = 0
  let fall_slope = 0
  meas tran rise_slope find slope when v($node)=$&level rise=2
  meas tran fall_slope find slope when v($node)=$&level fall=2
  if rise_slope le 1e6 | fall_slope ge -1e6
    echo "error: no edge slope on $node"
    quit 1
  end
  let variance_single = variance_single + noise^2 * (1 / rise_slope^2 + 1 / fall_slope^2)
  let rise_v_per_ns = rise_slope / 1e9
  let fall_v_per_ns = fall_slope / 1e9
  echo "* $node crosses $&level V, $&noise V rms, $&rise_v_per_ns and $&fall_v_per_ns V/ns"
end
let first = -1
let second = -1
meas tran first when v(xsingle.x)=$&trip_st rise=2
meas tran second when v(xsingle.x)=$&trip_st rise=3
if first le 0 | second le first
  echo "error: ring_single gave no period"
  quit 1
end
let period_single = second - first
set singleplot = $curplot

* resolution of one 50 us window
* Edges are taken as independent, so the timing error over the window grows as the
* root of its period count, and the count's relative error is that error over the
* window. The toggle halves the count and the frequency alike.
setplot const
let variance_alln = {$allplot}.variance_alln
let period_alln = {$allplot}.period_alln
let variance_allp = {$allplot}.variance_allp
let period_allp = {$allplot}.period_allp
let variance_single = {$singleplot}.variance_single
let period_single = {$singleplot}.period_single
echo "* estimate from .noise: ngspice has no periodic noise analysis, so each stage is held"
echo "* at its switching point in a schematic test copy, and its node noise is divided by the"
echo "* edge slopes of the ring in this run. A static point holds the stage at full gain, so the"
echo "* figures read high against real edges, and flicker noise above 20 kHz is taken as white."
foreach ring alln allp single
  let variance = 0
  let period = 0
  let variance = variance_{$ring}
  let period = period_{$ring}
  if variance le 0 | period le 0
    echo "error: no jitter figure for ring_{$ring}"
    quit 1
  end
  let mhz = 1e-6 / period
  let period_jitter_ps = 1e12 * sqrt(variance)
  let window_jitter_ps = period_jitter_ps * sqrt(window / period)
  let resolution_pct = 100 * window_jitter_ps * 1e-12 / window
  echo "* ring_{$ring}, 50 us window"
  echo "{$ring}_mhz = $&mhz"
  echo "{$ring}_period_jitter_ps = $&period_jitter_ps"
  echo "{$ring}_window_jitter_ps = $&window_jitter_ps"
  echo "resolution_pct = $&resolution_pct"
end
.endc

.end
