selector_pass: each selector input in turn at 350 MHz, the slicer as its load

* input under test, 0 in_alln, 1 in_allp, 2 in_single
.param input=0

* selector under test
xselector in_alln in_allp in_single sel0 sel1 sel2 out VDD VSS selector
cwire_out out VSS 5f

* slicer and the first counter stage behind it
.include $ROOT/analog/slicer.spice
xslicer out clear count_clk sliced VDD VSS slicer
xcounter bit0 bit0_b count_clk bit0_b VDD VDD VSS sg13g2_dfrbp_1
cwire_clock count_clk VSS 5f

* supply
vdd VDD 0 {vdd}
vss VSS 0 0

* inputs through kit buffers
* The input under test runs at 2.86 ns, the fastest tap (ring_single at ff_hot) with
* margin. The others sit where an idle ring leaves its tap: alln and single low, allp high.
vin0 in0_src 0 pulse(0 {input==0 ? vdd : 0} 4n 50p 50p 1.38n 2.86n)
vin1 in1_src 0 pulse({input==1 ? 0 : vdd} {vdd} 4n 50p 50p 1.38n 2.86n)
vin2 in2_src 0 pulse(0 {input==2 ? vdd : 0} 4n 50p 50p 1.38n 2.86n)
xbin0 in_alln in0_src VDD VSS sg13g2_buf_1
xbin1 in_allp in1_src VDD VSS sg13g2_buf_1
xbin2 in_single in2_src VDD VSS sg13g2_buf_1

* controls through kit buffers, select first and then clear released
vsel0 sel0_src 0 pwl(0 0 1n 0 1.1n {input==0 ? vdd : 0})
vsel1 sel1_src 0 pwl(0 0 1n 0 1.1n {input==1 ? vdd : 0})
vsel2 sel2_src 0 pwl(0 0 1n 0 1.1n {input==2 ? vdd : 0})
vclear clear_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
xbsel0 sel0 sel0_src VDD VSS sg13g2_buf_1
xbsel1 sel1 sel1_src VDD VSS sg13g2_buf_1
xbsel2 sel2 sel2_src VDD VSS sg13g2_buf_1
xbclear clear clear_src VDD VSS sg13g2_buf_1

* eight input periods
.tran 5p 27n

.control
save v(vdd) v(out)

foreach index 0 1 2
  alterparam input = $index
  reset
  run

  if $index = 0
    set input_name = alln
  end
  if $index = 1
    set input_name = allp
  end
  if $index = 2
    set input_name = single
  end

  set wr_singlescale
  set wr_vecnames
  wrdata out_{$input_name}.dat v(vdd) v(out)
end
.endc
.end
