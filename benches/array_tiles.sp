* array_tiles: ring_single at the farthest and the nearest tile of row 2, frequency difference

* selected tile, 0 (ring 16, on in0) or 18 (ring 34, on in18), the farthest and the nearest to array_mux
* along their gated wires
.param tile=0
.include $ROOT/benches/array_load.inc

* The two tiles differ only by their loads from the extracted array. Left out: the VDDA strap's
* resistance, because extraction gives capacitance only, and the coupling to neighbouring tiles, because
* each leaf is extracted alone.

* ring 16 and its tile, column 0
xring16 en16 tap16 gate16 gate16 VDDA VSS ring_single
xtile16 row column0 run tap16 en16 gated16 VDDA VSS tile_gate
cw_tap16 tap16 VSS {w_tap16}
cw_en16 en16 VSS {w_en16}
cw_gated16 gated16 VSS {w_gated16}

* ring 34 and its tile, column 18
xring34 en34 tap34 gate34 gate34 VDDA VSS ring_single
xtile34 row column18 run tap34 en34 gated34 VDDA VSS tile_gate
cw_tap34 tap34 VSS {w_tap34}
cw_en34 en34 VSS {w_en34}
cw_gated34 gated34 VSS {w_gated34}

* stop flip-flops and rings at rest, as the logic leaves them between windows
.ic v(xring16.sync_master)=0 v(xring16.en_sync)=0 v(xring34.sync_master)=0 v(xring34.en_sync)=0

* row tree, the other inputs high as idle tiles hold them
xtree gated16 VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA gated34
+ VDDA VDDA VDDA VDDA VDDA row_out VDDA VSS row_tree_24
cw_row_out row_out VSS {w_row_out2}

* array_mux, powered, the other rows idle low
xmux VSS VSS row_out VSS power selected VDD VSS array_mux
cw_selected selected VSS {w_selected}

* switched supply, on from the start
xheader power VDD VDDA VSS header
cw_vdda VDDA VSS {c_vdda}

* supply
vdd VDD 0 {vdd}
vss VSS 0 0
vmid mid 0 {vdd/2}

* controls through kit buffers, each line with its whole load
* Row and the selected column rise at 1 ns and run at 2 ns, so the tree is settled when the ring starts.
vpower power_src 0 {vdd}
vrow row_src 0 pwl(0 0 1n 0 1.05n {vdd})
vcolumn0 column0_src 0 pwl(0 0 1n 0 1.05n {tile == 0 ? vdd : 0})
vcolumn18 column18_src 0 pwl(0 0 1n 0 1.05n {tile == 18 ? vdd : 0})
vrun run_src 0 pwl(0 0 2n 0 2.05n {vdd})
xpowerbuf power power_src VDD VSS sg13g2_buf_1
xrowbuf row row_src VDD VSS sg13g2_buf_1
xcolumn0buf column0 column0_src VDD VSS sg13g2_buf_1
xcolumn18buf column18 column18_src VDD VSS sg13g2_buf_1
xrunbuf run run_src VDD VSS sg13g2_buf_1
cw_power power VSS {c_power}
cw_row row VSS {c_row2}
cw_column0 column0 VSS {c_column0}
cw_column18 column18 VSS {c_column18}
cw_run run VSS {c_run}

* Tight truncation control in place of a 5 ps step cap, as in the trap benches.
* Ten periods at tt end near 52 ns.
.option trtol=1
.tran 5p 60n 0 50p

.control
let periods = 10

* farthest tile
save v(tap16) v(tap34) v(mid)
run
let half = v(mid)[0]
let tfirst = -1
let tlast = -1
meas tran tfirst when v(tap16)=$&half rise=2
meas tran tlast when v(tap16)=$&half rise=12
set farplot = $curplot

* nearest tile
alterparam tile = 18
reset
run
let half = v(mid)[0]
let tfirst = -1
let tlast = -1
meas tran tfirst when v(tap34)=$&half rise=2
meas tran tlast when v(tap34)=$&half rise=12

* figures, only when all four edges were found
let farstart = {$farplot}.tfirst
let tfar = {$farplot}.tlast - farstart
let tnear = tlast - tfirst
if farstart > 0 & tfirst > 0 & tfar > 0 & tnear > 0
  let far_mhz = periods / tfar / 1e6
  let near_mhz = periods / tnear / 1e6
  let difference_pct = 100 * abs(near_mhz - far_mhz) / far_mhz
  echo "far_mhz = $&far_mhz"
  echo "near_mhz = $&near_mhz"
  echo "difference_pct = $&difference_pct"
else
  echo "error: a ring gave fewer than 12 tap edges"
  quit 1
end
.endc

.end
