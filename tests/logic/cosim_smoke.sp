homtrap logic in d_cosim, one 0.5 us window on ring_single

* A 100 MHz count_clk is gated by en[2], whose window starts on the clk edge at 150 ns
* and lasts 25 cycles. The gated clock rises at 155 ns, 165 ns and so on up to 645 ns,
* so the sampled count must be 50.

.param vdd=1.2

vdd vdd 0 {vdd}

* clk 50 MHz, mid-swing rising at 10 ns + k 20 ns
vclk clk_a 0 pulse(0 {vdd} 9.95n 0.1n 0.1n 9.9n 20n)

* reset released at 50 ns, start sampled at 110 ns
vrst rst_a 0 pwl(0 0 49.95n 0 50.05n {vdd})
vstart start_a 0 pwl(0 0 100.95n 0 101.05n {vdd} 160.95n {vdd} 161.05n 0)

* ring stand-in, 100 MHz, mid-swing rising at 5 ns + k 10 ns
vring ring_a 0 pulse(0 {vdd} 4.95n 0.1n 0.1n 4.9n 10n)

* analog to digital
ainputs [clk_a rst_a start_a ring_a 0 vdd] [clk rst_n start ring lo hi] to_digital
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* the ring only runs while it is enabled
agate [ring en2] count_clk gate
.model gate d_and(rise_delay=1p fall_delay=1p)

* logic: ring_select 2, window_cycles 25, windows 1, load and shift low
alogic [clk rst_n start count_clk
+       hi lo
+       lo lo lo lo lo lo lo lo lo lo lo hi hi lo lo hi
+       lo lo lo lo lo lo lo hi
+       lo lo]
+      [en2 en1 en0 sel2 sel1 sel0 clear busy refused count_valid overflow
+       c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 sdo] logic_core
* 100 ps stands in for a flip-flop's clock to output delay
.model logic_core d_cosim(simulation="build/cosim/homtrap_logic_cosim.so" delay=100p)

* digital to analog for the measurements
aoutputs [en2 en1 en0 sel2 busy refused count_valid overflow
+         c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0]
+        [en2_a en1_a en0_a sel2_a busy_a refused_a valid_a overflow_a
+         c15_a c14_a c13_a c12_a c11_a c10_a c9_a c8_a c7_a c6_a c5_a c4_a c3_a c2_a c1_a c0_a] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

.control
set num_threads=1
tran 0.1n 900n

* count as a number, one volt a least significant bit
let count_wave = (v(c0_a) + 2*v(c1_a) + 4*v(c2_a) + 8*v(c3_a) + 16*v(c4_a) + 32*v(c5_a)
+ + 64*v(c6_a) + 128*v(c7_a) + 256*v(c8_a) + 512*v(c9_a) + 1024*v(c10_a) + 2048*v(c11_a)
+ + 4096*v(c12_a) + 8192*v(c13_a) + 16384*v(c14_a) + 32768*v(c15_a)) / 1.2

* A failed measure keeps its old value. Each one starts from a value it cannot take.
let valid_at = -1
let en_rise = -1
let en_fall = -1
meas tran valid_at when v(valid_a)=0.6 rise=1
meas tran en_rise when v(en2_a)=0.6 rise=1
meas tran en_fall when v(en2_a)=0.6 fall=1
let other_wave = v(en1_a) + v(en0_a)
let other_en = -1
let refused_max = -1
meas tran other_en max other_wave
meas tran refused_max max v(refused_a)

if valid_at < 0
  echo "error: count_valid never rose"
  quit 1
end
if en_rise < 0 | en_fall < 0
  echo "error: en[2] did not pulse"
  quit 1
end

let sample_at = valid_at + 5e-9
let count_level = -1
let overflow_level = -1
meas tran count_level find count_wave at=$&sample_at
meas tran overflow_level find v(overflow_a) at=$&sample_at
let sel_level = -1
let busy_end = -1
meas tran sel_level find v(sel2_a) at=$&sample_at
meas tran busy_end find v(busy_a) at=880n
let count = floor(count_level + 0.5)
let en_high_ns = floor((en_fall - en_rise) * 1e9 + 0.5)
let overflow_bit = floor(overflow_level / 1.2 + 0.5)
let other_rings = floor(other_en / 1.2 + 0.5)
let refused_bit = floor(refused_max / 1.2 + 0.5)
let sel_bit = floor(sel_level / 1.2 + 0.5)
let busy_bit = floor(busy_end / 1.2 + 0.5)

echo "count = $&count"
echo "overflow = $&overflow_bit"
echo "en_high_ns = $&en_high_ns"
echo "other_rings_enabled = $&other_rings"
echo "refused = $&refused_bit"
echo "sel_single_at_sample = $&sel_bit"
echo "busy_at_end = $&busy_bit"
quit 0
.endc

.end
