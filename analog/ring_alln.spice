* ring_alln: all-nMOS ring, five resistor-loaded stages
.subckt ring_alln en tap trap_drive trap_gate VDD VSS

* enable, cleared only at a fall of the tap, when n3 is low and stays low as the ring stops
xsync en tap_b en_sync sync_master VDD VSS stop_sync
xsp tap_b tap VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; minimum, the sync's clock
xsn tap_b tap VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* enable buffer
xenp enb en_sync VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xenn enb en_sync VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xebp en_buf enb VDD VDD sg13_lv_pmos w=2.4u l=0.13u ; drives 10 um of enable gate and two loads
xebn en_buf enb VSS VSS sg13_lv_nmos w=1.2u l=0.13u

* pull-ups, 577 squares of rppd for 150 kOhm
* Stages 1 and 3 hang from en_buf, so a disabled ring idles at 0,1,0,1,1 and
* launches one edge, from node 5, when enabled.
xr1 en_buf n1 VSS rppd w=0.5u l=288u b=0
xr2 VDD n2 VSS rppd w=0.5u l=288u b=0
xr3 en_buf n3 VSS rppd w=0.5u l=288u b=0
xr4 VDD n4 VSS rppd w=0.5u l=288u b=0
xr5 VDD trap_drive VSS rppd w=0.5u l=288u b=0

* devices under test, minimum width for the largest RTN step
xd1 n1 trap_gate s1 VSS sg13_lv_nmos w=0.15u l=0.13u
xd2 n2 n1 s2 VSS sg13_lv_nmos w=0.15u l=0.13u
xd3 n3 n2 s3 VSS sg13_lv_nmos w=0.15u l=0.13u
xd4 n4 n3 s4 VSS sg13_lv_nmos w=0.15u l=0.13u
xd5 trap_drive n4 s5 VSS sg13_lv_nmos w=0.15u l=0.13u

* series enables, 13x the DUT area and about 1/10 of its on-resistance
xe1 s1 en_buf VSS VSS sg13_lv_nmos w=2u l=0.13u
xe2 s2 en_buf VSS VSS sg13_lv_nmos w=2u l=0.13u
xe3 s3 en_buf VSS VSS sg13_lv_nmos w=2u l=0.13u
xe4 s4 en_buf VSS VSS sg13_lv_nmos w=2u l=0.13u
xe5 s5 en_buf VSS VSS sg13_lv_nmos w=2u l=0.13u

* tap on node 3
* The first inverter trips low, near the DUT's own switching point, because the
* resistive node stops rising well short of VDD at the fast corner. Its gate
* area stays under a tenth of the node's capacitance.
xtp tapb n3 VDD VDD sg13_lv_pmos w=0.15u l=0.4u ; weak pull-up sets the low trip
xtn tapb n3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xbp tap tapb VDD VDD sg13_lv_pmos w=1.2u l=0.13u ; drives the selector and its wire
xbn tap tapb VSS VSS sg13_lv_nmos w=0.6u l=0.13u

.ends
