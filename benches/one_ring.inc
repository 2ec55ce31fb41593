* homtrap_core with one ring enabled from the disabled state, on a supply of its own

* ring under test, 0 alln, 1 allp, 2 single
.param ring=0

xcore en0 en1 en2 sel0 sel1 sel2 clear count_clk tap_alln tap_allp tap_single selected sliced
+ VDD_CORE VSS homtrap_core

* supplies, the core on its own so that its current can be measured alone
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
