* array_mux: the four row outputs gated with power and combined for the slicer
.subckt array_mux in_alln in_allp in_single in_single_p power out VDD VSS

* power gates, NAND2 of each row output and power
* With power low the nMOS pair is open at its foot, so a row output at any level has no path to VSS
* and every gated node sits at VDD.
xa1p gated_alln in_alln VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; drives two small gates
xa2p gated_alln power VDD VDD sg13_lv_pmos w=0.15u l=0.13u ; static, holds the node while power is low
xa1n gated_alln in_alln foot_alln VSS sg13_lv_nmos w=0.3u l=0.13u ; series pair, as wide as the pMOS
xa2n foot_alln power VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xb1p gated_allp in_allp VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xb2p gated_allp power VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xb1n gated_allp in_allp foot_allp VSS sg13_lv_nmos w=0.3u l=0.13u
xb2n foot_allp power VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xc1p gated_single in_single VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xc2p gated_single power VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xc1n gated_single in_single foot_single VSS sg13_lv_nmos w=0.3u l=0.13u
xc2n foot_single power VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xd1p gated_single_p in_single_p VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xd2p gated_single_p power VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xd1n gated_single_p in_single_p foot_single_p VSS sg13_lv_nmos w=0.3u l=0.13u
xd2n foot_single_p power VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* NAND4 onto the slicer input
* Its four pMOS are off at rest and carry most of the idle current, so they stay narrow.
xo1p out gated_alln VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xo2p out gated_allp VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xo3p out gated_single VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xo4p out gated_single_p VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xo1n out gated_alln stack1 VSS sg13_lv_nmos w=0.52u l=0.13u ; four in series
xo2n stack1 gated_allp stack2 VSS sg13_lv_nmos w=0.52u l=0.13u
xo3n stack2 gated_single stack3 VSS sg13_lv_nmos w=0.52u l=0.13u
xo4n stack3 gated_single_p VSS VSS sg13_lv_nmos w=0.52u l=0.13u
.ends
