* header: pMOS switch from VDD to VDDA, on while power is high
.subckt header power VDD VDDA VSS

* switch driver
xdn gate power VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; turns the switch on within a nanosecond
xdp gate power VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* switch, twelve fingers of 2.2 um
* At 0.2 um the off current is a quarter of that at 0.13 um for 1.4 to 1.5 times the width,
* so the switch leaks about 50 nA at ff_hot, where 0.13 um would leak over 120 nA. The width
* holds 60 uA under 10.8 mV at ss_cold and also at ss, 105 C, 1.08 V, where it is weakest.
xsw VDDA gate VDD VDD sg13_lv_pmos w=26.4u l=0.2u ng=12
.ends
