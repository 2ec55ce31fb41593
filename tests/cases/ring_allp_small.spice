* a five-stage ring_allp without its enables and tap, for the stage_traps tests
.subckt ring_allp en tap trap_drive trap_gate VDD VSS
xr1 n1 VSS VSS rppd w=0.5u l=288u b=0
xd1 n1 trap_gate VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xd2 n2 n1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ; second stage
xd3 n3 n2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xd4 n4 n3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xd5 trap_drive n4 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xtp tapb n3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
.ends
