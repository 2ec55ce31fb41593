rings: free-running frequency of each ring at its tap

* ring under test, 0 alln, 1 allp, 2 single
.param ring=0

.include $ROOT/analog/homtrap_core.spice

xcore en0 en1 en2 sel0 sel1 sel2 clear count_clk VDD_CORE VSS homtrap_core

* supplies, the core on its own so that its current is measured alone
vdd VDD 0 {vdd}
vcore VDD_CORE 0 {vdd}
vss VSS 0 0

* first counter stage's clock pin and the wire to it
xload stage0 stage0_b count_clk stage0_b VDD VDD VSS sg13g2_dfrbp_1
cwire count_clk VSS 5f

* controls through kit buffers
* Every ring starts disabled. The ring is selected at 1 ns, clear falls at 3 ns
* and the enable rises at 5 ns, as the window logic orders them.
vsel0 sel0_src 0 pwl(0 0 1n 0 1.1n {ring==0 ? vdd : 0})
vsel1 sel1_src 0 pwl(0 0 1n 0 1.1n {ring==1 ? vdd : 0})
vsel2 sel2_src 0 pwl(0 0 1n 0 1.1n {ring==2 ? vdd : 0})
vclear clear_src 0 pwl(0 {vdd} 3n {vdd} 3.1n 0)
ven0 en0_src 0 pwl(0 0 5n 0 5.1n {ring==0 ? vdd : 0})
ven1 en1_src 0 pwl(0 0 5n 0 5.1n {ring==1 ? vdd : 0})
ven2 en2_src 0 pwl(0 0 5n 0 5.1n {ring==2 ? vdd : 0})
xbsel0 sel0 sel0_src VDD VSS sg13g2_buf_1
xbsel1 sel1 sel1_src VDD VSS sg13g2_buf_1
xbsel2 sel2 sel2_src VDD VSS sg13g2_buf_1
xbclear clear clear_src VDD VSS sg13g2_buf_1
xben0 en0 en0_src VDD VSS sg13g2_buf_1
xben1 en1 en1_src VDD VSS sg13g2_buf_1
xben2 en2 en2_src VDD VSS sg13g2_buf_1

.tran 20p 200n

.control
save v(VDD) v(xcore.tap_alln) v(xcore.tap_allp) v(xcore.tap_single)
foreach index 0 1 2
  alterparam ring = $index
  reset
  run

  * 8 periods after the first 20 ns
  let half = v(VDD)[0] / 2
  let first = -1
  let last = -1
  if $index = 0
    meas tran first when v(xcore.tap_alln)=$&half rise=1 td=20n
    meas tran last when v(xcore.tap_alln)=$&half rise=9 td=20n
  end
  if $index = 1
    meas tran first when v(xcore.tap_allp)=$&half rise=1 td=20n
    meas tran last when v(xcore.tap_allp)=$&half rise=9 td=20n
  end
  if $index = 2
    meas tran first when v(xcore.tap_single)=$&half rise=1 td=20n
    meas tran last when v(xcore.tap_single)=$&half rise=9 td=20n
  end
  if first < 0 | last < 0
    echo "error: ring $index gave fewer than 9 edges"
    quit 1
  end
  let mhz = 8 / (last - first) / 1e6
  if $index = 0
    echo "alln_mhz = $&mhz"
  end
  if $index = 1
    echo "allp_mhz = $&mhz"
  end
  if $index = 2
    echo "single_mhz = $&mhz"
  end
end
.endc
.end
