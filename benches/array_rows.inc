* the farthest tile of each row of homtrap_array, composed from its leaves with the extracted array's load

* The deck's param row (0 to 3) picks one ring: 0 (ALLN), 8 (ALLP), 16 (1N4C) or 40 (1P4C), tile 0 of
* its row, on column0 and on in0 of the row's tree, its slowest input and the farthest from array_mux.
* Unselected tiles hold the other tree inputs at VDDA, so they are tied there, and the idle rows' trees
* hold their outputs low. Left out: the other 63 rings with their tiles and the three idle trees, except
* as c_vdda, so their idle leakage too (the flat array's leakage row takes it), and the strap resistance
* of VDDA and VSS, because the extraction holds capacitance only.
.include $ROOT/benches/array_load.inc

* switched supply, and the rest of the array on VDDA
* vheader reads what the header passes to VDDA.
vheader VDD VDD_HEADER 0
xheader power VDD_HEADER VDDA VSS header
cvdda VDDA VSS {c_vdda}

* stop flip-flops and rings at rest, as the logic leaves them between windows

* row 0, ALLN
.if (row == 0)
xring0 en0 tap0 gate0 gate0 VDDA VSS ring_alln
.ic v(xring0.sync_master)=0 v(xring0.en_sync)=0
xtile0 row0 column0 run tap0 en0 gated0 VDDA VSS tile_gate
xtree0 gated0 VDDA VDDA VDDA VDDA VDDA VDDA VDDA row_out0 VDDA VSS row_tree_8
ctap0 tap0 VSS {w_tap0}
cen0 en0 VSS {w_en0}
cgated0 gated0 VSS {w_gated0}
crow_out0 row_out0 VSS {w_row_out0}
.else
vidle0 row_out0 VSS 0
.endif

* row 1, ALLP
.if (row == 1)
xring8 en8 tap8 gate8 gate8 VDDA VSS ring_allp
.ic v(xring8.sync_master)=0 v(xring8.en_sync)=0
xtile8 row1 column0 run tap8 en8 gated8 VDDA VSS tile_gate
xtree1 gated8 VDDA VDDA VDDA VDDA VDDA VDDA VDDA row_out1 VDDA VSS row_tree_8
ctap8 tap8 VSS {w_tap8}
cen8 en8 VSS {w_en8}
cgated8 gated8 VSS {w_gated8}
crow_out1 row_out1 VSS {w_row_out1}
.else
vidle1 row_out1 VSS 0
.endif

* row 2, 1N4C
.if (row == 2)
xring16 en16 tap16 gate16 gate16 VDDA VSS ring_single
.ic v(xring16.sync_master)=0 v(xring16.en_sync)=0
xtile16 row2 column0 run tap16 en16 gated16 VDDA VSS tile_gate
xtree2 gated16 VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA
+ VDDA VDDA VDDA VDDA VDDA row_out2 VDDA VSS row_tree_24
ctap16 tap16 VSS {w_tap16}
cen16 en16 VSS {w_en16}
cgated16 gated16 VSS {w_gated16}
crow_out2 row_out2 VSS {w_row_out2}
.else
vidle2 row_out2 VSS 0
.endif

* row 3, 1P4C
.if (row == 3)
xring40 en40 tap40 gate40 gate40 VDDA VSS ring_single_p
.ic v(xring40.sync_master)=0 v(xring40.en_sync)=0
xtile40 row3 column0 run tap40 en40 gated40 VDDA VSS tile_gate
xtree3 gated40 VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA VDDA
+ VDDA VDDA VDDA VDDA VDDA row_out3 VDDA VSS row_tree_24
ctap40 tap40 VSS {w_tap40}
cen40 en40 VSS {w_en40}
cgated40 gated40 VSS {w_gated40}
crow_out3 row_out3 VSS {w_row_out3}
.else
vidle3 row_out3 VSS 0
.endif

* the four rows into the slicer
xmux row_out0 row_out1 row_out2 row_out3 power selected VDD VSS array_mux
cselected selected VSS {w_selected}
xslicer selected clear count_clk sliced VDD VSS slicer

* first counter flip-flop's clock pin (3 fF in the kit's Liberty) and the wire to the array's port
ccount_clk count_clk VSS {3f+w_count_clk}

* controls from the logic through kit buffers, each line's load at its buffer
* Only column0 is driven, because every tile here is tile 0 of its row.
xbpower power power_src VLOGIC VSS sg13g2_buf_1
xbrow0 row0 row0_src VLOGIC VSS sg13g2_buf_1
xbrow1 row1 row1_src VLOGIC VSS sg13g2_buf_1
xbrow2 row2 row2_src VLOGIC VSS sg13g2_buf_1
xbrow3 row3 row3_src VLOGIC VSS sg13g2_buf_1
xbcolumn0 column0 column0_src VLOGIC VSS sg13g2_buf_1
xbrun run run_src VLOGIC VSS sg13g2_buf_1
xbclear clear clear_src VLOGIC VSS sg13g2_buf_1
cpower power VSS {c_power}
crow0 row0 VSS {c_row0}
crow1 row1 VSS {c_row1}
crow2 row2 VSS {c_row2}
crow3 row3 VSS {c_row3}
ccolumn0 column0 VSS {c_column0}
crun run VSS {c_run}

* supplies, the logic's buffers on a source of their own so that VDD carries the array alone
vdd VDD 0 {vdd}
vlogic VLOGIC 0 {vdd}
vss VSS 0 0
