* row_tree_8: one ALL row's eight gated taps onto out, NAND2, NOR2, NAND2
.subckt row_tree_8 in0 in1 in2 in3 in4 in5 in6 in7 out VDDA VSS

* first level, NAND2
* The row wire delivers slow edges, and a rising input turns the nMOS on well before a falling one
* turns the pMOS on, so the stack is kept narrow against the pMOS. The first input of each pair sits
* next to VSS, the slower place in the stack.
xa0p a0 in0 VDDA VDDA sg13_lv_pmos w=0.4u l=0.13u ; off at rest, wide enough for an even rise
xa1p a0 in1 VDDA VDDA sg13_lv_pmos w=0.4u l=0.13u
xa0n a0_x in0 VSS VSS sg13_lv_nmos w=0.2u l=0.13u ; stack of two, narrow for the slow input edge
xa1n a0 in1 a0_x VSS sg13_lv_nmos w=0.2u l=0.13u
xa2p a1 in2 VDDA VDDA sg13_lv_pmos w=0.4u l=0.13u
xa3p a1 in3 VDDA VDDA sg13_lv_pmos w=0.4u l=0.13u
xa2n a1_x in2 VSS VSS sg13_lv_nmos w=0.2u l=0.13u
xa3n a1 in3 a1_x VSS sg13_lv_nmos w=0.2u l=0.13u
xa4p a2 in4 VDDA VDDA sg13_lv_pmos w=0.4u l=0.13u
xa5p a2 in5 VDDA VDDA sg13_lv_pmos w=0.4u l=0.13u
xa4n a2_x in4 VSS VSS sg13_lv_nmos w=0.2u l=0.13u
xa5n a2 in5 a2_x VSS sg13_lv_nmos w=0.2u l=0.13u
xa6p a3 in6 VDDA VDDA sg13_lv_pmos w=0.4u l=0.13u
xa7p a3 in7 VDDA VDDA sg13_lv_pmos w=0.4u l=0.13u
xa6n a3_x in6 VSS VSS sg13_lv_nmos w=0.2u l=0.13u
xa7n a3 in7 a3_x VSS sg13_lv_nmos w=0.2u l=0.13u

* second level, NOR2
xb0p b0_x a0 VDDA VDDA sg13_lv_pmos w=0.7u l=0.13u ; stack of two against one nMOS
xb1p b0 a1 b0_x VDDA sg13_lv_pmos w=0.7u l=0.13u
xb0n b0 a0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; off at rest, minimum
xb1n b0 a1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xb2p b1_x a2 VDDA VDDA sg13_lv_pmos w=0.7u l=0.13u
xb3p b1 a3 b1_x VDDA sg13_lv_pmos w=0.7u l=0.13u
xb2n b1 a2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xb3n b1 a3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* output, NAND2
xc0p out b0 VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ; 20 um of wire and the array_mux input
xc1p out b1 VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
xc0n out_x b0 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ; stack of two, matched to the pMOS
xc1n out b1 out_x VSS sg13_lv_nmos w=0.55u l=0.13u
.ends
