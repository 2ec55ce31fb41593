* tile_gate: a ring's enable and its gated tap into the row tree, with the core's load on the tap
.subckt tile_gate row column run tap en gated VDDA VSS

* enable, run and row and column
xep1 en_b run VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ; static, switches only at a start or a stop
xep2 en_b row VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
xep3 en_b column VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
xen1 en_b run ea VSS sg13_lv_nmos w=0.3u l=0.13u
xen2 ea row eb VSS sg13_lv_nmos w=0.3u l=0.13u
xen3 eb column VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xip en en_b VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ; 3 um of enable gate, off at rest, so small
xin en en_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* gated tap, not (tap and row and column), the tap device next to the output
xgp1 gated tap VDDA VDDA sg13_lv_pmos w=0.9u l=0.13u ; 35 fF of row wire, rise equal to the fall
xgp2 gated row VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ; holds gated high only
xgp3 gated column VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
xgn1 gated tap ga VSS sg13_lv_nmos w=1.2u l=0.13u ; stack of three against the 0.9 um pMOS
xgn2 ga row gb VSS sg13_lv_nmos w=1.2u l=0.13u
xgn3 gb column VSS VSS sg13_lv_nmos w=1.2u l=0.13u

* tap load, a copy of the core's selector path
* The capacitance behind the copied transmission gate is hidden by its resistance at ss_cold and seen
* whole at ff_hot, as the slicer input is behind the selector, which capacitors on the tap alone cannot
* follow. The widths were fitted on the extracted rings, whose drawn core puts more wire on the path.
xcn VSS tap VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; tap wire and the selector's input side
xcp VDDA tap VDDA VDDA sg13_lv_pmos w=3.1u l=0.13u
xtn tap column far VSS sg13_lv_nmos w=0.55u l=0.13u ; on in the selected tile, column is stiffer than en
xtp tap en_b far VDDA sg13_lv_pmos w=0.3u l=0.13u ; narrow, it sets ring_single against ring_single_p
xfn1 VSS far VSS VSS sg13_lv_nmos w=1.35u l=0.13u ; selector output wire and the slicer input, in three
xfn2 VSS far VSS VSS sg13_lv_nmos w=1.35u l=0.13u
xfn3 VSS far VSS VSS sg13_lv_nmos w=1.3u l=0.13u
xfp1 VDDA far VDDA VDDA sg13_lv_pmos w=2.7u l=0.13u
xfp2 VDDA far VDDA VDDA sg13_lv_pmos w=2.7u l=0.13u
xfp3 VDDA far VDDA VDDA sg13_lv_pmos w=2.6u l=0.13u
.ends
