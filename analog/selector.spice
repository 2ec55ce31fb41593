* selector: three transmission gates onto the slicer input
.subckt selector in_alln in_allp in_single sel0 sel1 sel2 out VDD VSS

* select complements
xi0p sel0_b sel0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; static signal, small
xi0n sel0_b sel0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xi1p sel1_b sel1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xi1n sel1_b sel1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xi2p sel2_b sel2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xi2n sel2_b sel2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* transmission gates
xg0n out sel0 in_alln VSS sg13_lv_nmos w=0.4u l=0.13u ; about 3 kOhm into 10 fF, off leakage under 10 nA
xg0p out sel0_b in_alln VDD sg13_lv_pmos w=0.8u l=0.13u
xg1n out sel1 in_allp VSS sg13_lv_nmos w=0.4u l=0.13u
xg1p out sel1_b in_allp VDD sg13_lv_pmos w=0.8u l=0.13u
xg2n out sel2 in_single VSS sg13_lv_nmos w=0.4u l=0.13u
xg2p out sel2_b in_single VDD sg13_lv_pmos w=0.8u l=0.13u

* idle detect, NOR of the selects
xn1p idle_x sel0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; drives one small gate, speed not needed
xn2p idle_y sel1 idle_x VDD sg13_lv_pmos w=0.3u l=0.13u
xn3p idle sel2 idle_y VDD sg13_lv_pmos w=0.3u l=0.13u
xn1n idle sel0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xn2n idle sel1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xn3n idle sel2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* idle pull-down
* With every gate off, out would float on tap leakage, possibly to mid-supply where
* the Schmitt trigger draws microamps, so it is held low instead.
xpd out idle VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; minimum, it only outweighs off-gate leakage
.ends
