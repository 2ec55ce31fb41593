* ring tap bench: supply, controls and the tap measurement, after the ring and its selector

* supply
vdd VDD 0 {vdd}
vss VSS 0 0

* controls through kit buffers, enable at 2 ns
vsel0 sel0_src 0 {ring==0 ? vdd : 0}
vsel1 sel1_src 0 {ring==1 ? vdd : 0}
vsel2 sel2_src 0 0
ven en_src 0 pwl(0 0 2n 0 2.1n {vdd})
xbsel0 sel0 sel0_src VDD VSS sg13g2_buf_1
xbsel1 sel1 sel1_src VDD VSS sg13g2_buf_1
xbsel2 sel2 sel2_src VDD VSS sg13g2_buf_1
xben en en_src VDD VSS sg13g2_buf_1

* 100 ns of running, which holds three tap periods of ring_allp at ss_cold, its slowest over
* corners and crossings
.tran 20p 102n ; within 1 ps of a 5 ps step on every figure

.control
save v(vdd) v(tap)
run

* tap frequency from the second rising edge to the last
let half = v(vdd)[0] / 2
let points = length(time)
let tap_high = v(tap) gt half
let rises = mean(tap_high[1,points-1] gt tap_high[0,points-2]) * (points - 1)
let second_rise = -1
let last_rise = -1
meas tran second_rise when v(tap)=$&half rise=2
meas tran last_rise when v(tap)=$&half rise=last
if rises lt 3 | second_rise lt 0 | last_rise le second_rise
  echo "error: the tap gave fewer than three rising edges"
  quit 1
end
let tap_mhz = (rises - 2) / (last_rise - second_rise) / 1e6
echo "tap_mhz = $&tap_mhz"

set wr_singlescale
set wr_vecnames
wrdata tap.dat v(vdd) v(tap)
.endc
