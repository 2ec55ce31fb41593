* ring_single: one resistor-loaded DUT stage and four CMOS stages
.subckt ring_single en tap trap_drive trap_gate VDD VSS

* resistor-loaded stage
* 150 kOhm load, as in the other rings
xr VDD x VSS rppd w=0.5u l=288u b=0
* DUT, minimum width and length for the largest single-trap step
xdut x trap_gate VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* tap inverter
* The slow tap rise keeps the DUT on until x has settled near ground. Released
* earlier, a weaker DUT leaves x higher and cancels its own slow turn-on.
* weak pull-up, delays the DUT-off edge by about 0.8 ns
xtp tap x VDD VDD sg13_lv_pmos w=0.5u l=0.4u
* 40x DUT area, because x rises at 0.2 V/ns through its threshold
xtn tap x VSS VSS sg13_lv_nmos w=2u l=0.4u

* second inverter
* 10x DUT area
xap n3 tap VDD VDD sg13_lv_pmos w=1.5u l=0.13u
* weak pull-down, trips high so the tap is near VDD before the DUT turns off
xan n3 tap VSS VSS sg13_lv_nmos w=0.4u l=0.9u

* enable, cleared only at a rise of n4, when n3 is low and holds n4 high
xsync en n4 en_sync sync_master VDD VSS stop_sync

* enable NAND, 10x DUT area each
xnp1 n4 en_sync VDD VDD sg13_lv_pmos w=1.5u l=0.13u
xnp2 n4 n3 VDD VDD sg13_lv_pmos w=1.5u l=0.13u
xnn1 n4 en_sync nm VSS sg13_lv_nmos w=1.5u l=0.13u
xnn2 nm n3 VSS VSS sg13_lv_nmos w=1.5u l=0.13u

* DUT gate driver
* weak pull-up, DUT gate rises at about 1 V/ns, 40x DUT area
xgp trap_drive n4 VDD VDD sg13_lv_pmos w=0.35u l=2.2u
* strong pull-down, DUT gate falls over 30 V/ns
xgn trap_drive n4 VSS VSS sg13_lv_nmos w=1.5u l=0.13u
.ends
