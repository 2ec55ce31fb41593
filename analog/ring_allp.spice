* ring_allp: all-pMOS ring, the mirror of ring_alln
.subckt ring_allp en tap trap_drive trap_gate VDD VSS

* enable, cleared only at a rise of the tap, when n3 is high and stays high as the ring stops
xsync en tap en_sync sync_master VDD VSS stop_sync

* enable buffer, active-low enable for the pMOS switches
xenp en_b en_sync VDD VDD sg13_lv_pmos w=2.4u l=0.13u ; drives 10 um of enable gate and two loads
xenn en_b en_sync VSS VSS sg13_lv_nmos w=1.2u l=0.13u

* pull-downs, 577 squares of rppd for 150 kOhm
* Stages 1 and 3 hang from en_b, so a disabled ring idles at 1,0,1,0,0 and
* launches one edge, from node 5, when enabled.
xr1 n1 en_b VSS rppd w=0.5u l=288u b=0
xr2 n2 VSS VSS rppd w=0.5u l=288u b=0
xr3 n3 en_b VSS rppd w=0.5u l=288u b=0
xr4 n4 VSS VSS rppd w=0.5u l=288u b=0
xr5 trap_drive VSS VSS rppd w=0.5u l=288u b=0

* devices under test, minimum width for the largest RTN step
xd1 n1 trap_gate s1 VDD sg13_lv_pmos w=0.15u l=0.13u
xd2 n2 n1 s2 VDD sg13_lv_pmos w=0.15u l=0.13u
xd3 n3 n2 s3 VDD sg13_lv_pmos w=0.15u l=0.13u
xd4 n4 n3 s4 VDD sg13_lv_pmos w=0.15u l=0.13u
xd5 trap_drive n4 s5 VDD sg13_lv_pmos w=0.15u l=0.13u

* series enables, 13x the DUT area
xe1 s1 en_b VDD VDD sg13_lv_pmos w=2u l=0.13u
xe2 s2 en_b VDD VDD sg13_lv_pmos w=2u l=0.13u
xe3 s3 en_b VDD VDD sg13_lv_pmos w=2u l=0.13u
xe4 s4 en_b VDD VDD sg13_lv_pmos w=2u l=0.13u
xe5 s5 en_b VDD VDD sg13_lv_pmos w=2u l=0.13u

* tap on node 3
* The first inverter trips high, near the DUT's own switching point, because the
* resistive node stops falling well short of VSS at the fast corner.
xtp tapb n3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xtn tapb n3 VSS VSS sg13_lv_nmos w=0.15u l=0.4u ; weak pull-down sets the high trip
xbp tap tapb VDD VDD sg13_lv_pmos w=1.2u l=0.13u ; drives the selector and its wire
xbn tap tapb VSS VSS sg13_lv_nmos w=0.6u l=0.13u

.ends
