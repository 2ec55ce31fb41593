* trap_tile_p: ring_single_p slow-down for a 10 mV step on the DUT gate, ring 40 at tile 0 of row 3

.param dv=0
.include $ROOT/benches/array_load.inc

* The rest of the array enters as capacitance from its load file. Left out: the VDDA strap's
* resistance, because extraction gives capacitance only, and the coupling to neighbouring tiles,
* because each leaf is extracted alone.

* ring with the trap step between its trap ports, the gate above its driver, and its wires to the tile
xring en tap drive gate VDDA VSS ring_single_p
* stop flip-flops and rings at rest, as the logic leaves them between windows
.ic v(xring.sync_master)=0 v(xring.en_sync)=0
vtrap gate drive {dv}
cw_tap tap VSS {w_tap40}
cw_en en VSS {w_en40}

* tile 0 of row 3, selected, its gated tap on in0 of the row tree, the tree's slowest input
xtile row column run tap en gated VDDA VSS tile_gate
cw_gated gated VSS {w_gated40}

* row tree, the other inputs high as idle tiles hold them
xtree gated VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA
+ VDDA VDDA VDDA VDDA row_out VDDA VSS row_tree_24
cw_row_out row_out VSS {w_row_out3}

* array_mux, powered, the other rows idle low
* The slicer is left out, because nothing past array_mux reaches the tap (0.01% at tt with it).
xmux VSS VSS VSS row_out power selected VDD VSS array_mux
cw_selected selected VSS {w_selected}

* switched supply, on from the start
xheader power VDD VDDA VSS header
cw_vdda VDDA VSS {c_vdda}

* supply
vdd VDD 0 {vdd}
vss VSS 0 0
vmid mid 0 {vdd/2}

* controls through kit buffers, each line with its whole load
* Row and column rise at 1 ns and run at 2 ns, so the tree is settled when the ring starts.
vpower power_src 0 {vdd}
vrow row_src 0 pwl(0 0 1n 0 1.05n {vdd})
vcolumn column_src 0 pwl(0 0 1n 0 1.05n {vdd})
vrun run_src 0 pwl(0 0 2n 0 2.05n {vdd})
xpowerbuf power power_src VDD VSS sg13g2_buf_1
xrowbuf row row_src VDD VSS sg13g2_buf_1
xcolumnbuf column column_src VDD VSS sg13g2_buf_1
xrunbuf run run_src VDD VSS sg13g2_buf_1
cw_power power VSS {c_power}
cw_row row VSS {c_row3}
cw_column column VSS {c_column0}
cw_run run VSS {c_run}

* Tight truncation control in place of a 5 ps step cap, as in the core's trap bench. Ten periods
* hold the sensitivity within 0.001% of forty at tt. ring_single_p is slowest at ss_cold of the
* array's corners (119 MHz), where rise 12 comes at 106 ns. It runs near 98 MHz at ss, 105 C,
* and a run there needs 130 ns.
.option trtol=1
.tran 5p 115n 0 50p

.control
save v(tap) v(mid)
let periods = 10

* dV = 0
run
let half = v(mid)[0]
let tfirst = -1
let tlast = -1
meas tran tfirst when v(tap)=$&half rise=2
meas tran tlast when v(tap)=$&half rise=12
set zeroplot = $curplot

* dV = 10 mV, same mismatch sample
alterparam dv = 0.01
reset
run
let half = v(mid)[0]
let tfirst = -1
let tlast = -1
meas tran tfirst when v(tap)=$&half rise=2
meas tran tlast when v(tap)=$&half rise=12

* figures, only when all four edges were found
let zerostart = {$zeroplot}.tfirst
let tzero = {$zeroplot}.tlast - zerostart
let tten = tlast - tfirst
if zerostart > 0 & tfirst > 0 & tzero > 0 & tten > 0
  let fzero = periods / tzero
  let ften = periods / tten
  let single_p_mhz = fzero / 1e6
  let sensitivity_pct = 100 * (fzero - ften) / fzero
  echo "single_p_mhz = $&single_p_mhz"
  echo "sensitivity_pct = $&sensitivity_pct"
else
  echo "error: the ring gave fewer than 12 tap edges"
  quit 1
end
.endc

.end
