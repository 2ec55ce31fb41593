startup: enable to first slicer edge, each ring from the disabled state

* ring under test, 0 alln, 1 allp, 2 single
.param ring=0

.include $ROOT/analog/homtrap_core.spice

xcore en0 en1 en2 sel0 sel1 sel2 clear count_clk VDD VSS homtrap_core

* supply
vdd VDD 0 {vdd}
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

.tran 20p 70n

.control
save v(VDD) v(en0) v(en1) v(en2) v(xcore.sliced)
foreach index 0 1 2
  alterparam ring = $index
  reset
  run

  * A failed measure keeps its old value, so each starts from one it cannot take.
  let half = v(VDD)[0] / 2
  let enabled = -1
  let first_edge = -1
  meas tran enabled when v(en$index)=$&half rise=1
  meas tran first_edge when v(xcore.sliced)=$&half cross=1 td=5n
  if enabled < 0 | first_edge < 0
    echo "error: ring $index never reached the slicer"
    quit 1
  end
  let first_edge_ns = (first_edge - enabled) * 1e9
  echo "* ring $index"
  echo "first_edge_ns = $&first_edge_ns"
end
.endc
.end
