slicer_edges: the slicer alone on a 350 MHz square wave, counter stage as its load

* slicer under test
xslicer in clear count_clk sliced VDD VSS slicer

* first counter stage and its clock wire
xcounter bit0 bit0_b count_clk bit0_b VDD VDD VSS sg13g2_dfrbp_1
cwire count_clk VSS 5f

* supply
vdd VDD 0 {vdd}
vss VSS 0 0

* input, a kit inverter with 10 fF of wire, starting after clear is released
* The period of 2.86 ns is the fastest tap, ring_single at ff_hot, with margin.
vsource source 0 pulse({vdd} 0 4n 50p 50p 1.38n 2.86n)
xdriver in source VDD VSS sg13g2_inv_1
cwire_in in VSS 10f

* clear through a kit buffer
vclear clear_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
xbclear clear clear_src VDD VSS sg13g2_buf_1

* twelve input periods
.tran 5p 38.5n

.control
save v(vdd) v(sliced) v(count_clk)
run

* one count_clk edge for each rise of sliced
* Rises in the last nanosecond are not counted, and count_clk edges are taken up to the
* next rise after the last one counted, or the end of the run, however slow the toggle.
let half = v(vdd)[0] / 2
let points = length(time)
let later = time[1,points-1]
let sliced_high = v(sliced) gt half
let clock_high = v(count_clk) gt half
let counted = (later gt 4e-9) * (later lt 37.5e-9)
let every_rise = sliced_high[1,points-1] gt sliced_high[0,points-2]
let rises = counted * every_rise
let last_rise = vecmax(rises * later)
let next_rise = vecmin(later + 1 - every_rise * (later gt last_rise))
let clock_edges = (later lt next_rise) * abs(clock_high[1,points-1] - clock_high[0,points-2])
let rise_count = mean(rises) * (points - 1)
let toggle_misses = rise_count - mean(clock_edges) * (points - 1)
if rise_count lt 10
  echo "error: sliced rose $&rise_count times in twelve input periods"
  let toggle_misses = -1
end
echo "sliced_rises = $&rise_count"
echo "toggle_misses = $&toggle_misses"

set wr_singlescale
set wr_vecnames
wrdata sliced.dat v(vdd) v(sliced)
.endc
.end
