* homtrap_array: 64 rings behind one slicer, on a switched supply, wires only
* Ring n (0 to 63) is ALLN 0 to 7, ALLP 8 to 15, 1N4C 16 to 39 and 1P4C 40 to 63, each at one row line
* and one column line; its nets are en<n>, tap<n>, gate<n> (the joined trap pair) and gated<n>.
* Every ring, tile gate and row tree is on VDDA, behind the header; array_mux and the slicer are on VDD.
.subckt homtrap_array row0 row1 row2 row3
+ column0 column1 column2 column3 column4 column5 column6 column7 column8 column9 column10 column11
+ column12 column13 column14 column15 column16 column17 column18 column19 column20 column21 column22 column23
+ run power clear count_clk VDD VSS

* switched supply
xheader power VDD VDDA VSS header

* row 0, ALLN: rings 0 to 7, tile k on column k and on in<k> of the row tree
xring0 en0 tap0 gate0 gate0 VDDA VSS ring_alln
xtile0 row0 column0 run tap0 en0 gated0 VDDA VSS tile_gate
xring1 en1 tap1 gate1 gate1 VDDA VSS ring_alln
xtile1 row0 column1 run tap1 en1 gated1 VDDA VSS tile_gate
xring2 en2 tap2 gate2 gate2 VDDA VSS ring_alln
xtile2 row0 column2 run tap2 en2 gated2 VDDA VSS tile_gate
xring3 en3 tap3 gate3 gate3 VDDA VSS ring_alln
xtile3 row0 column3 run tap3 en3 gated3 VDDA VSS tile_gate
xring4 en4 tap4 gate4 gate4 VDDA VSS ring_alln
xtile4 row0 column4 run tap4 en4 gated4 VDDA VSS tile_gate
xring5 en5 tap5 gate5 gate5 VDDA VSS ring_alln
xtile5 row0 column5 run tap5 en5 gated5 VDDA VSS tile_gate
xring6 en6 tap6 gate6 gate6 VDDA VSS ring_alln
xtile6 row0 column6 run tap6 en6 gated6 VDDA VSS tile_gate
xring7 en7 tap7 gate7 gate7 VDDA VSS ring_alln
xtile7 row0 column7 run tap7 en7 gated7 VDDA VSS tile_gate
xtree0 gated0 gated1 gated2 gated3 gated4 gated5 gated6 gated7 row_out0 VDDA VSS row_tree_8

* row 1, ALLP: rings 8 to 15, tile k on column k and on in<k> of the row tree
xring8 en8 tap8 gate8 gate8 VDDA VSS ring_allp
xtile8 row1 column0 run tap8 en8 gated8 VDDA VSS tile_gate
xring9 en9 tap9 gate9 gate9 VDDA VSS ring_allp
xtile9 row1 column1 run tap9 en9 gated9 VDDA VSS tile_gate
xring10 en10 tap10 gate10 gate10 VDDA VSS ring_allp
xtile10 row1 column2 run tap10 en10 gated10 VDDA VSS tile_gate
xring11 en11 tap11 gate11 gate11 VDDA VSS ring_allp
xtile11 row1 column3 run tap11 en11 gated11 VDDA VSS tile_gate
xring12 en12 tap12 gate12 gate12 VDDA VSS ring_allp
xtile12 row1 column4 run tap12 en12 gated12 VDDA VSS tile_gate
xring13 en13 tap13 gate13 gate13 VDDA VSS ring_allp
xtile13 row1 column5 run tap13 en13 gated13 VDDA VSS tile_gate
xring14 en14 tap14 gate14 gate14 VDDA VSS ring_allp
xtile14 row1 column6 run tap14 en14 gated14 VDDA VSS tile_gate
xring15 en15 tap15 gate15 gate15 VDDA VSS ring_allp
xtile15 row1 column7 run tap15 en15 gated15 VDDA VSS tile_gate
xtree1 gated8 gated9 gated10 gated11 gated12 gated13 gated14 gated15 row_out1 VDDA VSS row_tree_8

* row 2, 1N4C: rings 16 to 39, tile k on column k and on in<k> of the row tree
xring16 en16 tap16 gate16 gate16 VDDA VSS ring_single
xtile16 row2 column0 run tap16 en16 gated16 VDDA VSS tile_gate
xring17 en17 tap17 gate17 gate17 VDDA VSS ring_single
xtile17 row2 column1 run tap17 en17 gated17 VDDA VSS tile_gate
xring18 en18 tap18 gate18 gate18 VDDA VSS ring_single
xtile18 row2 column2 run tap18 en18 gated18 VDDA VSS tile_gate
xring19 en19 tap19 gate19 gate19 VDDA VSS ring_single
xtile19 row2 column3 run tap19 en19 gated19 VDDA VSS tile_gate
xring20 en20 tap20 gate20 gate20 VDDA VSS ring_single
xtile20 row2 column4 run tap20 en20 gated20 VDDA VSS tile_gate
xring21 en21 tap21 gate21 gate21 VDDA VSS ring_single
xtile21 row2 column5 run tap21 en21 gated21 VDDA VSS tile_gate
xring22 en22 tap22 gate22 gate22 VDDA VSS ring_single
xtile22 row2 column6 run tap22 en22 gated22 VDDA VSS tile_gate
xring23 en23 tap23 gate23 gate23 VDDA VSS ring_single
xtile23 row2 column7 run tap23 en23 gated23 VDDA VSS tile_gate
xring24 en24 tap24 gate24 gate24 VDDA VSS ring_single
xtile24 row2 column8 run tap24 en24 gated24 VDDA VSS tile_gate
xring25 en25 tap25 gate25 gate25 VDDA VSS ring_single
xtile25 row2 column9 run tap25 en25 gated25 VDDA VSS tile_gate
xring26 en26 tap26 gate26 gate26 VDDA VSS ring_single
xtile26 row2 column10 run tap26 en26 gated26 VDDA VSS tile_gate
xring27 en27 tap27 gate27 gate27 VDDA VSS ring_single
xtile27 row2 column11 run tap27 en27 gated27 VDDA VSS tile_gate
xring28 en28 tap28 gate28 gate28 VDDA VSS ring_single
xtile28 row2 column12 run tap28 en28 gated28 VDDA VSS tile_gate
xring29 en29 tap29 gate29 gate29 VDDA VSS ring_single
xtile29 row2 column13 run tap29 en29 gated29 VDDA VSS tile_gate
xring30 en30 tap30 gate30 gate30 VDDA VSS ring_single
xtile30 row2 column14 run tap30 en30 gated30 VDDA VSS tile_gate
xring31 en31 tap31 gate31 gate31 VDDA VSS ring_single
xtile31 row2 column15 run tap31 en31 gated31 VDDA VSS tile_gate
xring32 en32 tap32 gate32 gate32 VDDA VSS ring_single
xtile32 row2 column16 run tap32 en32 gated32 VDDA VSS tile_gate
xring33 en33 tap33 gate33 gate33 VDDA VSS ring_single
xtile33 row2 column17 run tap33 en33 gated33 VDDA VSS tile_gate
xring34 en34 tap34 gate34 gate34 VDDA VSS ring_single
xtile34 row2 column18 run tap34 en34 gated34 VDDA VSS tile_gate
xring35 en35 tap35 gate35 gate35 VDDA VSS ring_single
xtile35 row2 column19 run tap35 en35 gated35 VDDA VSS tile_gate
xring36 en36 tap36 gate36 gate36 VDDA VSS ring_single
xtile36 row2 column20 run tap36 en36 gated36 VDDA VSS tile_gate
xring37 en37 tap37 gate37 gate37 VDDA VSS ring_single
xtile37 row2 column21 run tap37 en37 gated37 VDDA VSS tile_gate
xring38 en38 tap38 gate38 gate38 VDDA VSS ring_single
xtile38 row2 column22 run tap38 en38 gated38 VDDA VSS tile_gate
xring39 en39 tap39 gate39 gate39 VDDA VSS ring_single
xtile39 row2 column23 run tap39 en39 gated39 VDDA VSS tile_gate
xtree2 gated16 gated17 gated18 gated19 gated20 gated21 gated22 gated23 gated24 gated25 gated26 gated27
+ gated28 gated29 gated30 gated31 gated32 gated33 gated34 gated35 gated36 gated37 gated38 gated39 row_out2 VDDA VSS row_tree_24

* row 3, 1P4C: rings 40 to 63, tile k on column k and on in<k> of the row tree
xring40 en40 tap40 gate40 gate40 VDDA VSS ring_single_p
xtile40 row3 column0 run tap40 en40 gated40 VDDA VSS tile_gate
xring41 en41 tap41 gate41 gate41 VDDA VSS ring_single_p
xtile41 row3 column1 run tap41 en41 gated41 VDDA VSS tile_gate
xring42 en42 tap42 gate42 gate42 VDDA VSS ring_single_p
xtile42 row3 column2 run tap42 en42 gated42 VDDA VSS tile_gate
xring43 en43 tap43 gate43 gate43 VDDA VSS ring_single_p
xtile43 row3 column3 run tap43 en43 gated43 VDDA VSS tile_gate
xring44 en44 tap44 gate44 gate44 VDDA VSS ring_single_p
xtile44 row3 column4 run tap44 en44 gated44 VDDA VSS tile_gate
xring45 en45 tap45 gate45 gate45 VDDA VSS ring_single_p
xtile45 row3 column5 run tap45 en45 gated45 VDDA VSS tile_gate
xring46 en46 tap46 gate46 gate46 VDDA VSS ring_single_p
xtile46 row3 column6 run tap46 en46 gated46 VDDA VSS tile_gate
xring47 en47 tap47 gate47 gate47 VDDA VSS ring_single_p
xtile47 row3 column7 run tap47 en47 gated47 VDDA VSS tile_gate
xring48 en48 tap48 gate48 gate48 VDDA VSS ring_single_p
xtile48 row3 column8 run tap48 en48 gated48 VDDA VSS tile_gate
xring49 en49 tap49 gate49 gate49 VDDA VSS ring_single_p
xtile49 row3 column9 run tap49 en49 gated49 VDDA VSS tile_gate
xring50 en50 tap50 gate50 gate50 VDDA VSS ring_single_p
xtile50 row3 column10 run tap50 en50 gated50 VDDA VSS tile_gate
xring51 en51 tap51 gate51 gate51 VDDA VSS ring_single_p
xtile51 row3 column11 run tap51 en51 gated51 VDDA VSS tile_gate
xring52 en52 tap52 gate52 gate52 VDDA VSS ring_single_p
xtile52 row3 column12 run tap52 en52 gated52 VDDA VSS tile_gate
xring53 en53 tap53 gate53 gate53 VDDA VSS ring_single_p
xtile53 row3 column13 run tap53 en53 gated53 VDDA VSS tile_gate
xring54 en54 tap54 gate54 gate54 VDDA VSS ring_single_p
xtile54 row3 column14 run tap54 en54 gated54 VDDA VSS tile_gate
xring55 en55 tap55 gate55 gate55 VDDA VSS ring_single_p
xtile55 row3 column15 run tap55 en55 gated55 VDDA VSS tile_gate
xring56 en56 tap56 gate56 gate56 VDDA VSS ring_single_p
xtile56 row3 column16 run tap56 en56 gated56 VDDA VSS tile_gate
xring57 en57 tap57 gate57 gate57 VDDA VSS ring_single_p
xtile57 row3 column17 run tap57 en57 gated57 VDDA VSS tile_gate
xring58 en58 tap58 gate58 gate58 VDDA VSS ring_single_p
xtile58 row3 column18 run tap58 en58 gated58 VDDA VSS tile_gate
xring59 en59 tap59 gate59 gate59 VDDA VSS ring_single_p
xtile59 row3 column19 run tap59 en59 gated59 VDDA VSS tile_gate
xring60 en60 tap60 gate60 gate60 VDDA VSS ring_single_p
xtile60 row3 column20 run tap60 en60 gated60 VDDA VSS tile_gate
xring61 en61 tap61 gate61 gate61 VDDA VSS ring_single_p
xtile61 row3 column21 run tap61 en61 gated61 VDDA VSS tile_gate
xring62 en62 tap62 gate62 gate62 VDDA VSS ring_single_p
xtile62 row3 column22 run tap62 en62 gated62 VDDA VSS tile_gate
xring63 en63 tap63 gate63 gate63 VDDA VSS ring_single_p
xtile63 row3 column23 run tap63 en63 gated63 VDDA VSS tile_gate
xtree3 gated40 gated41 gated42 gated43 gated44 gated45 gated46 gated47 gated48 gated49 gated50 gated51
+ gated52 gated53 gated54 gated55 gated56 gated57 gated58 gated59 gated60 gated61 gated62 gated63 row_out3 VDDA VSS row_tree_24

* a load strip and a DUT pair beyond each end of each row, so that the end rings see the neighbours of the inner ones
xdummy0l VSS row_dummy_n
xdummy0r VSS row_dummy_n
xdummy1l VDDA VSS row_dummy_p
xdummy1r VDDA VSS row_dummy_p
xdummy2l VSS row_dummy_n
xdummy2r VSS row_dummy_n
xdummy3l VDDA VSS row_dummy_p
xdummy3r VDDA VSS row_dummy_p

* the four rows into one line, gated by power, then the slicer
xmux row_out0 row_out1 row_out2 row_out3 power selected VDD VSS array_mux
xslicer selected clear count_clk sliced VDD VSS slicer
.ends
