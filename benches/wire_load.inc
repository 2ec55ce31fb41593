* wires between the blocks of homtrap_core, from the extracted core less its extracted leaves
* written by scripts/wire_load.py from make wire-load on commit 61777e3
.subckt wire_load tap_alln tap_allp tap_single selected sliced VSS
cw_tap_alln tap_alln VSS 3.17f
cw_tap_allp tap_allp VSS 5.46f
cw_tap_single tap_single VSS 8.27f
cw_selected selected VSS 6.21f
cw_sliced sliced VSS 0.72f
.ends
