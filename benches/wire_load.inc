* wires between the blocks of homtrap_core, from the extracted core less its extracted leaves
* written by scripts/wire_load.py from make wire-load on commit 750e488
.subckt wire_load tap_alln tap_allp tap_single selected sliced VSS
cw_tap_alln tap_alln VSS 2.89f
cw_tap_allp tap_allp VSS 5.79f
cw_tap_single tap_single VSS 7.58f
cw_selected selected VSS 5.82f
cw_sliced sliced VSS 0.71f
.ends
