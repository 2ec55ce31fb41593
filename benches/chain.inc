* Chain of the core: rings with their trap steps, selector, slicer, wire load and first counter stage
* (the deck sets ring and dv and includes wire_load.inc first)

* rings with their trap steps
* A captured electron raises an nMOS threshold, so gate = drive - dv. A captured hole
* raises the pMOS threshold's magnitude, so in ring_allp gate = drive + dv.
xalln en0 tap_alln drive_alln gate_alln VDD VSS ring_alln
vtrap_alln drive_alln gate_alln {ring==0 ? dv : 0}
xallp en1 tap_allp drive_allp gate_allp VDD VSS ring_allp
vtrap_allp gate_allp drive_allp {ring==1 ? dv : 0}
xsingle en2 tap_single drive_single gate_single VDD VSS ring_single
vtrap_single drive_single gate_single {ring==2 ? dv : 0}

* stop flip-flops and rings at rest, as the logic leaves them between windows
.ic v(xalln.sync_master)=0 v(xalln.en_sync)=0 v(xallp.sync_master)=0 v(xallp.en_sync)=0 v(xsingle.sync_master)=0 v(xsingle.en_sync)=0

* selector and slicer
xselector tap_alln tap_allp tap_single sel0 sel1 sel2 slicer_in VDD VSS selector
xslicer slicer_in clear count_clk sliced VDD VSS slicer

* wires between the blocks, as in the core
xwires tap_alln tap_allp tap_single slicer_in sliced VSS wire_load

* first counter stage and its clock wire
xcounter bit0 bit0_b count_clk bit0_b VDD VDD VSS sg13g2_dfrbp_1
cwire count_clk VSS 5f

* supply
vdd VDD 0 {vdd}
vss VSS 0 0

* controls through kit buffers, selected first, then clear released, then enabled
vsel0 sel0_src 0 pwl(0 0 1n 0 1.1n {ring==0 ? vdd : 0})
vsel1 sel1_src 0 pwl(0 0 1n 0 1.1n {ring==1 ? vdd : 0})
vsel2 sel2_src 0 pwl(0 0 1n 0 1.1n {ring==2 ? vdd : 0})
ven0 en0_src 0 pwl(0 0 4n 0 4.1n {ring==0 ? vdd : 0})
ven1 en1_src 0 pwl(0 0 4n 0 4.1n {ring==1 ? vdd : 0})
ven2 en2_src 0 pwl(0 0 4n 0 4.1n {ring==2 ? vdd : 0})
vclear clear_src 0 pwl(0 {vdd} 3n {vdd} 3.1n 0)
xbsel0 sel0 sel0_src VDD VSS sg13g2_buf_1
xbsel1 sel1 sel1_src VDD VSS sg13g2_buf_1
xbsel2 sel2 sel2_src VDD VSS sg13g2_buf_1
xben0 en0 en0_src VDD VSS sg13g2_buf_1
xben1 en1 en1_src VDD VSS sg13g2_buf_1
xben2 en2 en2_src VDD VSS sg13g2_buf_1
xbclear clear clear_src VDD VSS sg13g2_buf_1
