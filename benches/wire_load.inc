* wires between the blocks of homtrap_core, estimated
.subckt wire_load tap_alln tap_allp tap_single selected sliced VSS
cw_alln tap_alln VSS 5f
cw_allp tap_allp VSS 5f
cw_single tap_single VSS 5f
cw_selected selected VSS 3f
cw_sliced sliced VSS 1f
.ends
