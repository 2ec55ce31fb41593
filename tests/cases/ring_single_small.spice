* a two-device ring_single for the cmos_traps tests
.subckt ring_single en tap trap_drive trap_gate VDD VSS
xr VDD x VSS rppd w=0.5u l=288u b=0
xdut x trap_gate VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xtp tap x VDD VDD sg13_lv_pmos w=0.6u l=0.4u ; weak pull-up
.ends
