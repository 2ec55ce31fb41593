# homtrap logic through the OpenROAD flow

homtrap_logic (counter, window, extremes and readout, RINGS = 3) is placed and routed by the stock
OpenROAD-flow-scripts flow on ihp-sg13g2. The flow reads the SystemVerilog of LOGIC_RTL in rtl/logic.mk through
Yosys's built-in read_slang, so a module added there is picked up without a change here. Everything it writes
goes to build/flow.

| file | content |
|---|---|
| flow/config.mk | the flow's design configuration (DESIGN_CONFIG) |
| flow/homtrap_logic.sdc | clocks, exceptions, port budgets and derates |
| flow/make_tracks.tcl, flow/fastroute.tcl | routing tracks, and the global router's layer capacities |
| flow/carry_gates.tcl | keeps the counter's carry gates, on which the ripple clocks sit |
| flow/corner_slack.tcl | writes the worst setup and hold slack of each corner after the final extraction |
| flow/run_flow.sh | runs the flow from a clean build/flow, then KLayout's DRC of the final GDS |
| flow/flow.mk | `make flow` and `make flow-figures` |
| scripts/flow_figures.py | reads the flow's reports and prints the figures |

`make flow` runs the flow when its inputs are newer than the last run. `make flow-figures`, the bench, runs it afresh every time and prints only figures. The
flow's own output is in build/flow/flow.log. FLOW_CORES (default 2) sets the flow's thread count.

## Floorplan

The core is sized by the flow for 35% utilization and is square, with the platform's 17.5 um margin for the
supply ring on TopMetal1 and TopMetal2. With the present RTL the die is 417.5 um square and the core 380 um
square. Pins are placed by the flow on Metal2 and Metal3, and signals route on Metal2 to Metal5. Global
placement aims at a density of 0.45, well below the platform's 0.65, because the spread cells leave Metal2 free
for pin access. The fill is filler cells only.

Two routing settings are ours. The tracks sit on the cells' own grid (0.48 um across, 0.42 um up), because the
platform's tracks miss it and pin access on them took five times as long. The global router keeps 90% of Metal2
and 70% of Metal3 back from its own use and 40% of Metal4 and Metal5, so the long wires go up and pin access
has room. Detailed routing then met 0 violations in four iterations.

## Clocks

| clock | defined on | period | source |
|---|---|---|---|
| clk | port clk | 20 ns | 50 MHz system clock |
| count_clk | port count_clk | 5 ns | slicer's toggle, the fastest ring halved at the fast corner, with margin |
| count_carry1 to count_carry16 | counter.stage[i].carry_gate/Y | 10 ns to 327.68 us | each divides the one below by 2 |

Each ripple stage's clock is declared on the inverter after its register, a kit cell (sg13g2_inv_1) that
rtl/homtrap_counter.sv instantiates when SYNTHESIS is defined and that plain simulation replaces by an assign.
A generated clock on the register's own output would crash the clock tree builder. The flow marks the 16 gates
dont_touch after synthesis, because its clock inverter repair before clock tree synthesis replaces an inverter
by a copy beside each load, and the tree builder then crashed on the lost clock pin (OpenROAD signal 11 in
TritonCTS). The counter's flip-flops each have one clock load, so the tree builder leaves those nets alone.

## Timing exceptions

| from | to | reason |
|---|---|---|
| count_clk, count_carry1 to 16 | clk | the window takes the count four clk cycles after en falls, when the ring has stopped and the ripple settled, without a synchroniser |
| clk | count_clk, count_carry1 to 16 | clear, the only clk signal into the counter, resets it asynchronously and changes only while count_clk is static |

clear rises after the settle cycles and falls with en, at least 1.6 ns before the ring's first edge. Timed against
the ripple clocks, its removal would be padded for nothing.

## Ports

The firmware's registers run on clk, so each side of a port gets half the period. en, sel and clear go to the
analog core, which has no clocked receiver, and take the same budget. Inputs are driven by sg13g2_buf_4 and
outputs carry 10 fF.

| ports | delay against clk, max | min |
|---|---|---|
| every input but clk and count_clk | 10 ns | 1 ns |
| every output | 10 ns | 0 ns |

Every cell and net delay is derated by 5% (early 0.95, late 1.05). The flow repairs both corners (slow:
1.08 V and 125 C, fast: 1.32 V and -40 C) with a hold margin of 0.10 ns and a setup margin of 0.05 ns.
Detailed routing runs with the fixed seed DETAILED_ROUTE_SEED = 7.

## Figures

The bench prints `violations` (routing violations after detailed routing, DRC errors of the final GDS and
antenna violations, each also printed alone) and `worst_slack_ns`, the worst of setup and hold at both corners.
Slack comes from the flow's final timing on the extracted parasitics, with both corners in one session. A
missing or unreadable report fails the bench, and then no figure is printed.

DRC here is KLayout with the platform's deck sg13g2_minimal on 6_final.gds, with its density rules turned off.
Those rules (global Activ, GatPoly, metal and TopMetal density) hold for a whole chip after its own fill, and
the block has no fill of its own. With them on, an earlier layout of the same RTL failed 13 rules, every one of
them a density rule. The deck sg13g2_maximal, also with density off, found 0 errors on the GDS of the run below,
but took 470 CPU seconds, so it is a check we run by hand and not part of the bench.

Run: `make -s flow-figures` from an empty build/flow on commit c793e98 with the flow files of this change, the
RTL of that commit, on this machine's 8 cores shared with other jobs. Figures are from the extracted layout.

| figure | value |
|---|---|
| routing violations | 0 |
| DRC errors (sg13g2_minimal, density off) | 0 |
| antenna violations | 0 |
| worst setup slack, slow / fast | 4.436 / 4.773 ns |
| worst hold slack, slow / fast | 0.375 / 0.154 ns |
| worst_slack_ns | 0.154 |
| cells (no fill) | 3,580, 487 of them flip-flops |
| cell area | 56,566 um2 |
| core / die | 144,426 / 174,315 um2 |
| wire | 111 mm |
| flow wall time, 2 threads | 520 s |
| flow CPU time | 852 s |

The worst setup path at both corners is the first counter stage's toggle on the 5 ns count_clk, and the clk
paths keep more than 6.8 ns. The worst hold paths, about 0.16 ns at the fast corner, are the ripple stages' own
toggles and the readout's shift register. Timed again with one corner loaded at a time, as sign-off does, the
same layout gives the same slow slacks and 4.770 / 0.158 ns at the fast corner.

The flow takes more than 10 CPU minutes, the share that CI has for this bench. CPU time also moves by about a
quarter with the machine's load, and another run of the same configuration took 650 s up to the GDS. About 4.5
minutes go to pin access, which the stock flow runs twice (before global and before detailed routing), and about
5 minutes to detailed routing's four iterations.