* tile_gate: a ring's enable and its gated tap into the row tree, with the core's load on the tap
.subckt tile_gate row column run tap en gated VDDA VSS

* enable, run and row and column
xep1 en_b run VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
xep2 en_b row VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
xep3 en_b column VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
xen1 en_b run ea VSS sg13_lv_nmos w=0.3u l=0.13u
xen2 ea row eb VSS sg13_lv_nmos w=0.3u l=0.13u
xen3 eb column VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xip en en_b VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
xin en en_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* gated tap, not (tap and row and column)
xgp1 gated tap VDDA VDDA sg13_lv_pmos w=0.9u l=0.13u
xgp2 gated row VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
xgp3 gated column VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
xgn1 gated tap ga VSS sg13_lv_nmos w=1.2u l=0.13u
xgn2 ga row gb VSS sg13_lv_nmos w=1.2u l=0.13u
xgn3 gb column VSS VSS sg13_lv_nmos w=1.2u l=0.13u

* tap load, a copy of the core's selector path
xtn tap column far VSS sg13_lv_nmos w=0.55u l=0.13u
xtp tap en_b far VDDA sg13_lv_pmos w=0.3u l=0.13u
xcn VSS tap VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xcp VDDA tap VDDA VDDA sg13_lv_pmos w=4.5u l=0.13u
xfn VSS far VSS VSS sg13_lv_nmos w=4u l=0.13u
xfp VDDA far VDDA VDDA sg13_lv_pmos w=8u l=0.13u
.ends
