* slicer: Schmitt trigger and toggle flip-flop with clear
.subckt slicer in clear count_clk sliced VDD VSS

* Schmitt trigger, inverting
* The feedback devices fight the outer stack devices at the trip, so their ratio
* sets the thresholds near 0.35 and 0.65 VDD.
xsn1 xn in VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; equal to xsn3 for a 0.65 VDD upper trip
xsn2 schmitt_b in xn VSS sg13_lv_nmos w=0.5u l=0.13u ; matches xsn1
xsn3 VDD schmitt_b xn VSS sg13_lv_nmos w=0.5u l=0.13u ; feedback, sets the upper trip
xsp1 xp in VDD VDD sg13_lv_pmos w=1u l=0.13u ; twice the nMOS for a mirrored lower trip
xsp2 schmitt_b in xp VDD sg13_lv_pmos w=1u l=0.13u ; matches xsp1
xsp3 VSS schmitt_b xp VDD sg13_lv_pmos w=1u l=0.13u ; feedback, sets the lower trip

* output buffer
xbp sliced schmitt_b VDD VDD sg13_lv_pmos w=0.8u l=0.13u ; small, the Schmitt node is weak
xbn sliced schmitt_b VSS VSS sg13_lv_nmos w=0.4u l=0.13u

* clock phases
xc1p clock_b sliced VDD VDD sg13_lv_pmos w=0.8u l=0.13u ; drives four gates and the next inverter
xc1n clock_b sliced VSS VSS sg13_lv_nmos w=0.4u l=0.13u
xc2p clock clock_b VDD VDD sg13_lv_pmos w=0.8u l=0.13u ; same load as clock_b, to keep skew low
xc2n clock clock_b VSS VSS sg13_lv_nmos w=0.4u l=0.13u

* clear complement
xrp clear_b clear VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; static signal, small
xrn clear_b clear VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* master, open while clock is low
xman master clock_b toggle_d VSS sg13_lv_nmos w=0.3u l=0.13u ; one gate load behind it
xmap master clock toggle_d VDD sg13_lv_pmos w=0.3u l=0.13u

* master NOR, clear forces master_b low
xm1p master_x clear VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; series pair, twice the nMOS
xm2p master_b master master_x VDD sg13_lv_pmos w=0.6u l=0.13u
xm1n master_b master VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xm2n master_b clear VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* master keeper, closed while clock is high
xmkp master_keep master_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; holds only, minimum
xmkn master_keep master_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xmfn master clock master_keep VSS sg13_lv_nmos w=0.15u l=0.13u
xmfp master clock_b master_keep VDD sg13_lv_pmos w=0.15u l=0.13u

* slave, open while clock is high
xsln slave clock master_b VSS sg13_lv_nmos w=0.3u l=0.13u ; one gate load behind it
xslp slave clock_b master_b VDD sg13_lv_pmos w=0.3u l=0.13u

* slave NAND, clear forces slave_b high
xs1p slave_b slave VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; drives the output and feedback inverters
xs2p slave_b clear_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xs1n slave_b slave slave_x VSS sg13_lv_nmos w=0.6u l=0.13u ; series pair, doubled
xs2n slave_x clear_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* toggle feedback, also the slave keeper while clock is low
xtdp toggle_d slave_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; feeds the master through its gate
xtdn toggle_d slave_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xsfn slave clock_b toggle_d VSS sg13_lv_nmos w=0.15u l=0.13u ; holds only, minimum
xsfp slave clock toggle_d VDD sg13_lv_pmos w=0.15u l=0.13u

* output driver
xop count_clk slave_b VDD VDD sg13_lv_pmos w=1.2u l=0.13u ; a flip-flop clock pin and 5 fF of wire
xon count_clk slave_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ends
