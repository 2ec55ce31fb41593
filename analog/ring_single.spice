* ring_single: one resistor-loaded DUT stage and four CMOS stages
.subckt ring_single en tap trap_drive trap_gate VDD VSS

* resistor-loaded stage
xr VDD x VSS rppd w=0.5u l=288u b=0
xdut x trap_gate VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* tap inverter, weak pull-up holds the DUT on until x has settled
xtp tap x VDD VDD sg13_lv_pmos w=0.5u l=0.4u
xtn tap x VSS VSS sg13_lv_nmos w=1u l=0.2u

* second inverter
xap n3 tap VDD VDD sg13_lv_pmos w=1.5u l=0.13u
xan n3 tap VSS VSS sg13_lv_nmos w=0.3u l=0.65u

* enable NAND
xnp1 n4 en VDD VDD sg13_lv_pmos w=1.5u l=0.13u
xnp2 n4 n3 VDD VDD sg13_lv_pmos w=1.5u l=0.13u
xnn1 n4 en nm VSS sg13_lv_nmos w=1.5u l=0.13u
xnn2 nm n3 VSS VSS sg13_lv_nmos w=1.5u l=0.13u

* DUT gate driver, weak pull-up and strong pull-down
xgp trap_drive n4 VDD VDD sg13_lv_pmos w=0.15u l=1.3u
xgn trap_drive n4 VSS VSS sg13_lv_nmos w=1.5u l=0.13u

* wire estimates
cwx x VSS 2f
cwtap tap VSS 1f
cw3 n3 VSS 1f
cw4 n4 VSS 1f
cwd trap_drive VSS 1f
.ends
