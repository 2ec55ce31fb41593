* ring_single_p: one resistor-loaded pMOS DUT stage and four CMOS stages
.subckt ring_single_p en tap trap_drive trap_gate VDD VSS

* resistor-loaded stage
* 150 kOhm load to VSS, as in the other rings
xr x VSS VSS rppd w=0.5u l=288u b=0
* DUT, minimum width and length for the largest single-trap step
xdut x trap_gate VDD VDD sg13_lv_pmos w=0.15u l=0.13u

* tap inverter
* The slow tap fall keeps the DUT on until x has settled near VDD, the mirror of
* ring_single's slow tap rise.
* weak pull-down, holds the DUT on for about 1.5 ns after x rises through mid-supply
xtn tap x VSS VSS sg13_lv_nmos w=0.3u l=0.7u
* 41x DUT area, because x falls at about 0.15 V/ns through its threshold
xtp tap x VDD VDD sg13_lv_pmos w=2u l=0.4u

* enable NAND
* en low holds n3 high, so the DUT gate idles high, the DUT off and x at VSS.
* weak pull-up, trips low so the tap is near VSS before the DUT turns off, 12x DUT area
xap n3 tap VDD VDD sg13_lv_pmos w=0.4u l=0.6u
* 10x DUT area each
xan n3 tap nm VSS sg13_lv_nmos w=1.5u l=0.13u
xen nm en_sync VSS VSS sg13_lv_nmos w=1.5u l=0.13u
xep n3 en_sync VDD VDD sg13_lv_pmos w=1.5u l=0.13u

* enable, cleared only at a fall of n4, when the tap is low and holds n3 high
xsync en n4_b en_sync sync_master VDD VSS stop_sync
xsp n4_b n4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; minimum, the sync's clock
xsn n4_b n4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* third inverter, 10x DUT area each
xbp n4 n3 VDD VDD sg13_lv_pmos w=1.5u l=0.13u
xbn n4 n3 VSS VSS sg13_lv_nmos w=1.5u l=0.13u

* DUT gate driver
* strong pull-up, DUT gate rises at over 40 V/ns, 10x DUT area
xgp trap_drive n4 VDD VDD sg13_lv_pmos w=1.5u l=0.13u
* weak pull-down, DUT gate falls at about 0.8 V/ns where the DUT turns on, 38x DUT area
xgn trap_drive n4 VSS VSS sg13_lv_nmos w=0.15u l=5u
.ends
