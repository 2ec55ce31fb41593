* row_dummy: the neighbours drawn beyond each end of an array row, tied off
.subckt row_dummy_n VSS
xr VSS VSS VSS rppd w=0.5u l=72u b=0 ; a load strip as the rings draw them, both heads on VSS
xm1 VSS VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; DUT size, every terminal on VSS
xm2 VSS VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends

.subckt row_dummy_p VDDA VSS
xr VSS VSS VSS rppd w=0.5u l=72u b=0 ; a load strip as the rings draw them, both heads on VSS
xm1 VDDA VDDA VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u ; DUT size, every terminal on VDDA
xm2 VDDA VDDA VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u
.ends
