counting: the whole circuit counts one 0.5 us window on each ring

* homtrap_core with the counter and window logic in d_cosim. The logic runs three
* windows of 25 clk cycles, on ring_alln, ring_allp and ring_single in turn, and
* each count is checked against the selected tap's edges afterwards.
.include $ROOT/analog/homtrap_core.spice

xcore en0 en1 en2 sel0 sel1 sel2 clear count_clk tap_alln tap_allp tap_single selected sliced
+ VDD VSS homtrap_core
* stop flip-flops and rings at rest, as the logic leaves them between windows
.ic v(xcore.xalln.sync_master)=0 v(xcore.xalln.en_sync)=0 v(xcore.xallp.sync_master)=0 v(xcore.xallp.en_sync)=0 v(xcore.xsingle.sync_master)=0 v(xcore.xsingle.en_sync)=0
.include $ROOT/benches/wire_load.inc
xwires tap_alln tap_allp tap_single selected sliced VSS wire_load

* supply
vdd VDD 0 {vdd}
vss VSS 0 0

* first counter stage's clock pin and the wire to it
xload stage0 stage0_b count_clk stage0_b VDD VDD VSS sg13g2_dfrbp_1
cwire count_clk VSS 5f

* bench clock, 50 MHz through a kit buffer
vclk clk_src 0 pulse(0 {vdd} 9.9n 0.2n 0.2n 9.8n 20n)
xbclk clk_a clk_src VDD VSS sg13g2_buf_1

* reset, then start pulses and ring selections, each changed between clk edges
vrst rst_a 0 pwl(0 0 49.9n 0 50.1n {vdd})
vstart start_a 0 pwl(0 0 100.9n 0 101.1n {vdd} 140.9n {vdd} 141.1n 0
+ 800.9n 0 801.1n {vdd} 840.9n {vdd} 841.1n 0
+ 1500.9n 0 1501.1n {vdd} 1540.9n {vdd} 1541.1n 0)
vselect0 select0_a 0 pwl(0 0 780.9n 0 781.1n {vdd} 1480.9n {vdd} 1481.1n 0)
vselect1 select1_a 0 pwl(0 0 1480.9n 0 1481.1n {vdd})

* logic inputs: ring_select from the sources, window_cycles 25, windows 1, load and shift low
ainputs [clk_a rst_a start_a count_clk select1_a select0_a VSS VDD]
+       [clk rst_n start count_clk_d select1 select0 lo hi] to_digital
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

alogic [clk rst_n start count_clk_d select1 select0
+       lo lo lo lo lo lo lo lo lo lo lo hi hi lo lo hi
+       lo lo lo lo lo lo lo hi lo lo]
+      [en2_d en1_d en0_d sel2_d sel1_d sel0_d clear_d busy refused valid overflow
+       c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 sdo] logic
* 100 ps stands in for a flip-flop's clock to output delay
.model logic d_cosim(simulation="$ROOT/build/cosim/homtrap_logic_cosim.so" delay=100p)

* logic outputs to the core through kit buffers
aoutputs [en2_d en1_d en0_d sel2_d sel1_d sel0_d clear_d]
+        [en2_l en1_l en0_l sel2_l sel1_l sel0_l clear_l] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
xben0 en0 en0_l VDD VSS sg13g2_buf_1
xben1 en1 en1_l VDD VSS sg13g2_buf_1
xben2 en2 en2_l VDD VSS sg13g2_buf_1
xbsel0 sel0 sel0_l VDD VSS sg13g2_buf_1
xbsel1 sel1 sel1_l VDD VSS sg13g2_buf_1
xbsel2 sel2 sel2_l VDD VSS sg13g2_buf_1
xbclear clear clear_l VDD VSS sg13g2_buf_1

* count and strobe, observed only
aobserve [valid c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15]
+        [valid_a c0_a c1_a c2_a c3_a c4_a c5_a c6_a c7_a c8_a c9_a c10_a c11_a c12_a c13_a c14_a c15_a]
+        to_analog

* KLU solver
.options klu

* ngspice cuts trtol to 1 in any deck with XSPICE devices. xtrtol puts back the default 7,
* and a 100 ps step replaces 50 ps. Against a 5 ps step at trtol 1 the tap frequencies are
* within 0.11% (0.03% before), and every count is the same.
.tran 100p 2200n

.control
* truncation back to ngspice's default
set xtrtol=7

save v(VDD) v(tap_alln) v(tap_allp) v(tap_single) v(en0) v(en1) v(en2) v(valid_a)
+ v(c0_a) v(c1_a) v(c2_a) v(c3_a) v(c4_a) v(c5_a) v(c6_a) v(c7_a)
+ v(c8_a) v(c9_a) v(c10_a) v(c11_a) v(c12_a) v(c13_a) v(c14_a) v(c15_a)
run
set wr_singlescale
set wr_vecnames
wrdata window_alln.dat v(VDD) v(tap_alln) v(en0) v(valid_a) v(c0_a) v(c1_a) v(c2_a) v(c3_a) v(c4_a)
+ v(c5_a) v(c6_a) v(c7_a) v(c8_a) v(c9_a) v(c10_a) v(c11_a) v(c12_a) v(c13_a) v(c14_a) v(c15_a)
wrdata window_allp.dat v(VDD) v(tap_allp) v(en1) v(valid_a) v(c0_a) v(c1_a) v(c2_a) v(c3_a) v(c4_a)
+ v(c5_a) v(c6_a) v(c7_a) v(c8_a) v(c9_a) v(c10_a) v(c11_a) v(c12_a) v(c13_a) v(c14_a) v(c15_a)
wrdata window_single.dat v(VDD) v(tap_single) v(en2) v(valid_a) v(c0_a) v(c1_a) v(c2_a) v(c3_a) v(c4_a)
+ v(c5_a) v(c6_a) v(c7_a) v(c8_a) v(c9_a) v(c10_a) v(c11_a) v(c12_a) v(c13_a) v(c14_a) v(c15_a)
.endc
.end
