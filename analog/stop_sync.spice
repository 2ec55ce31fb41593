* stop_sync: a ring's enable, set at once and cleared only at a rising edge of a ring node
* en high sets en_sync at once, so a ring at rest starts as before. en low is taken by a
* master-slave flip-flop on the next rising edge of ring, the edge after which the ring's enable
* gate is held at rest by its other input, so the ring stops with no edge in flight.
* master is a port, so that benches can set the flip-flop at rest by one name in a ring's schematic
* and in its extraction.
.subckt stop_sync en ring en_sync master VDD VSS

* clock phases, the first inverter the only load on the ring node
xc1p clock_b ring VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; minimum, a tenth of the ring node's gate load
xc1n clock_b ring VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xc2p clock clock_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; drives four gates
xc2n clock clock_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* enable complement, for the set of the output NAND
xep en_b en VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; static signal, small
xen en_b en VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* master, open while clock is low
xman master clock_b en VSS sg13_lv_nmos w=0.15u l=0.13u ; one gate pair behind it
xmap master clock en VDD sg13_lv_pmos w=0.3u l=0.13u

* master NOR, en forces master_b low
xm1p master_x en VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; series pair
xm2p master_b master master_x VDD sg13_lv_pmos w=0.3u l=0.13u
xm1n master_b master VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xm2n master_b en VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* master keeper, closed while clock is high
xmkp master_keep master_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; holds only, minimum
xmkn master_keep master_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xmfn master clock master_keep VSS sg13_lv_nmos w=0.15u l=0.13u
xmfp master clock_b master_keep VDD sg13_lv_pmos w=0.15u l=0.13u

* slave, open while clock is high
xsln slave_b clock master_b VSS sg13_lv_nmos w=0.15u l=0.13u ; one gate pair behind it
xslp slave_b clock_b master_b VDD sg13_lv_pmos w=0.3u l=0.13u

* output NAND, en_b low forces en_sync high
xs1p en_sync slave_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; drives the ring's enable input
xs2p en_sync en_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xs1n en_sync slave_b sync_x VSS sg13_lv_nmos w=0.6u l=0.13u ; series pair, doubled
xs2n sync_x en_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* slave keeper, closed while clock is low
xskp slave_keep en_sync VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; holds only, minimum
xskn slave_keep en_sync VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xsfn slave_b clock_b slave_keep VSS sg13_lv_nmos w=0.15u l=0.13u
xsfp slave_b clock slave_keep VDD sg13_lv_pmos w=0.15u l=0.13u
.ends
