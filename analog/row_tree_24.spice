* row_tree_24: one single-ring row's 24 gated taps onto out, NAND4, NOR2, NAND3
.subckt row_tree_24 in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 in16 in17 in18 in19 in20 in21 in22 in23 out VDDA VSS

* first level, NAND4
* The first input of each group of four sits next to VSS, the slowest place in the stack.
xa0p a0 in0 VDDA VDDA sg13_lv_pmos w=0.2u l=0.13u ; off at rest, 24 of them, so narrow
xa1p a0 in1 VDDA VDDA sg13_lv_pmos w=0.2u l=0.13u
xa2p a0 in2 VDDA VDDA sg13_lv_pmos w=0.2u l=0.13u
xa3p a0 in3 VDDA VDDA sg13_lv_pmos w=0.2u l=0.13u
xa0n a0_x in0 VSS VSS sg13_lv_nmos w=0.25u l=0.13u ; stack of four, narrow for the slow input edge
xa1n a0_y in1 a0_x VSS sg13_lv_nmos w=0.25u l=0.13u
xa2n a0_z in2 a0_y VSS sg13_lv_nmos w=0.25u l=0.13u
xa3n a0 in3 a0_z VSS sg13_lv_nmos w=0.25u l=0.13u
xa4p a1 in4 VDDA VDDA sg13_lv_pmos w=0.2u l=0.13u
xa5p a1 in5 VDDA VDDA sg13_lv_pmos w=0.2u l=0.13u
xa6p a1 in6 VDDA VDDA sg13_lv_pmos w=0.2u l=0.13u
xa7p a1 in7 VDDA VDDA sg13_lv_pmos w=0.2u l=0.13u
xa4n a1_x in4 VSS VSS sg13_lv_nmos w=0.25u l=0.13u
xa5n a1_y in5 a1_x VSS sg13_lv_nmos w=0.25u l=0.13u
xa6n a1_z in6 a1_y VSS sg13_lv_nmos w=0.25u l=0.13u
xa7n a1 in7 a1_z VSS sg13_lv_nmos w=0.25u l=0.13u
xa8p a2 in8 VDDA VDDA sg13_lv_pmos w=0.2u l=0.13u
xa9p a2 in9 VDDA VDDA sg13_lv_pmos w=0.2u l=0.13u
xa10p a2 in10 VDDA VDDA sg13_lv_pmos w=0.2u l=0.13u
xa11p a2 in11 VDDA VDDA sg13_lv_pmos w=0.2u l=0.13u
xa8n a2_x in8 VSS VSS sg13_lv_nmos w=0.25u l=0.13u
xa9n a2_y in9 a2_x VSS sg13_lv_nmos w=0.25u l=0.13u
xa10n a2_z in10 a2_y VSS sg13_lv_nmos w=0.25u l=0.13u
xa11n a2 in11 a2_z VSS sg13_lv_nmos w=0.25u l=0.13u
xa12p a3 in12 VDDA VDDA sg13_lv_pmos w=0.2u l=0.13u
xa13p a3 in13 VDDA VDDA sg13_lv_pmos w=0.2u l=0.13u
xa14p a3 in14 VDDA VDDA sg13_lv_pmos w=0.2u l=0.13u
xa15p a3 in15 VDDA VDDA sg13_lv_pmos w=0.2u l=0.13u
xa12n a3_x in12 VSS VSS sg13_lv_nmos w=0.25u l=0.13u
xa13n a3_y in13 a3_x VSS sg13_lv_nmos w=0.25u l=0.13u
xa14n a3_z in14 a3_y VSS sg13_lv_nmos w=0.25u l=0.13u
xa15n a3 in15 a3_z VSS sg13_lv_nmos w=0.25u l=0.13u
xa16p a4 in16 VDDA VDDA sg13_lv_pmos w=0.2u l=0.13u
xa17p a4 in17 VDDA VDDA sg13_lv_pmos w=0.2u l=0.13u
xa18p a4 in18 VDDA VDDA sg13_lv_pmos w=0.2u l=0.13u
xa19p a4 in19 VDDA VDDA sg13_lv_pmos w=0.2u l=0.13u
xa16n a4_x in16 VSS VSS sg13_lv_nmos w=0.25u l=0.13u
xa17n a4_y in17 a4_x VSS sg13_lv_nmos w=0.25u l=0.13u
xa18n a4_z in18 a4_y VSS sg13_lv_nmos w=0.25u l=0.13u
xa19n a4 in19 a4_z VSS sg13_lv_nmos w=0.25u l=0.13u
xa20p a5 in20 VDDA VDDA sg13_lv_pmos w=0.2u l=0.13u
xa21p a5 in21 VDDA VDDA sg13_lv_pmos w=0.2u l=0.13u
xa22p a5 in22 VDDA VDDA sg13_lv_pmos w=0.2u l=0.13u
xa23p a5 in23 VDDA VDDA sg13_lv_pmos w=0.2u l=0.13u
xa20n a5_x in20 VSS VSS sg13_lv_nmos w=0.25u l=0.13u
xa21n a5_y in21 a5_x VSS sg13_lv_nmos w=0.25u l=0.13u
xa22n a5_z in22 a5_y VSS sg13_lv_nmos w=0.25u l=0.13u
xa23n a5 in23 a5_z VSS sg13_lv_nmos w=0.25u l=0.13u

* second level, NOR2
xb0p b0_x a0 VDDA VDDA sg13_lv_pmos w=0.9u l=0.13u ; stack of two, into up to 25 um of track
xb1p b0 a1 b0_x VDDA sg13_lv_pmos w=0.9u l=0.13u
xb0n b0 a0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; off at rest, minimum
xb1n b0 a1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xb2p b1_x a2 VDDA VDDA sg13_lv_pmos w=0.9u l=0.13u
xb3p b1 a3 b1_x VDDA sg13_lv_pmos w=0.9u l=0.13u
xb2n b1 a2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xb3n b1 a3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xb4p b2_x a4 VDDA VDDA sg13_lv_pmos w=0.9u l=0.13u
xb5p b2 a5 b2_x VDDA sg13_lv_pmos w=0.9u l=0.13u
xb4n b2 a4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xb5n b2 a5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* output, NAND3
xc0p out b0 VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ; 20 um of wire and the array_mux input
xc1p out b1 VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
xc2p out b2 VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
xc0n out_x b0 VSS VSS sg13_lv_nmos w=0.7u l=0.13u ; stack of three, matched to the pMOS
xc1n out_y b1 out_x VSS sg13_lv_nmos w=0.7u l=0.13u
xc2n out b2 out_y VSS sg13_lv_nmos w=0.7u l=0.13u
.ends
