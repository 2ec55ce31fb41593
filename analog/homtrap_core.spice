* homtrap_core: the three rings, the selector and the slicer, wires only
* The taps, the selector output and sliced are ports so that benches can load and probe them.
.subckt homtrap_core en0 en1 en2 sel0 sel1 sel2 clear count_clk tap_alln tap_allp tap_single selected sliced
+ VDD VSS

* rings, each trap pair joined into one gate net
xalln en0 tap_alln gate_alln gate_alln VDD VSS ring_alln
xallp en1 tap_allp gate_allp gate_allp VDD VSS ring_allp
xsingle en2 tap_single gate_single gate_single VDD VSS ring_single

* selector and slicer
xselector tap_alln tap_allp tap_single sel0 sel1 sel2 selected VDD VSS selector
xslicer selected clear count_clk sliced VDD VSS slicer
.ends
