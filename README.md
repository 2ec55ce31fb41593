# homtrap

homtrap is a random-telegraph-noise and drift monitor for IHP SG13G2 microcontrollers. It runs one of three
ring oscillators for a fixed window of the 50 MHz clock and counts its halved edges. Two rings are built so
that one device type sets their timing and resistors take the place of the other: ring_alln has five
resistor-loaded nMOS stages and ring_allp mirrors it in pMOS. ring_single has one resistor-loaded stage whose
pull-down is the single device under test, plus four CMOS stages. Firmware reads the highest and lowest counts
of many windows and flags a part whose Delta F over Fmax is large. It runs from 1.08 to 1.32 V and -40 to
105 C on sg13_lv devices, with no trim.

```
 en[2:0] --+-------------------------------------------------+
           |  ring_alln   --tap_alln---+                     |
           +- ring_allp   --tap_allp---+- selector -- slicer (Schmitt + toggle) -- count_clk --> homtrap_logic
           +- ring_single --tap_single-+     ^                 ^    |                         |  16-bit ripple counter,
                                             sel[2:0]          clear sliced                   |  window state machine,
 clk 50 MHz, rst_n -----------------------------------------------------------------------------+  extremes, readout (sdo)
```

The datasheet (doc/datasheet.md) has the pins, the operating conditions, every figure with its source,
the areas, the curves and the limitations.

## Results

The core is drawn (below), and every locked transistor row runs on the extracted leaves with the wire load
that the extracted core gives between them. Every figure here was printed by .ci/run in a fresh clone of
commit 25eb00f with an empty HOME (`make test`, which runs `signoff run` on signoff/homtrap.toml and on the
six analog configurations side by side), in 23.5 minutes of wall time and 149 CPU minutes on 8 cores. The
corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C, worst-case resistors and capacitors) and ff_hot (1.32 V,
105 C, best-case).

| figure | limit | source | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| count error in a 0.5 us window, worst ring | at most 1 count | extracted leaves | 0.5 | 0.5 | 0.5 |
| enable to first slicer edge, worst ring | at most 50 ns | extracted leaves | 5.63 ns | 7.66 ns | 4.36 ns |
| trap sensitivity of ring_single for 10 mV | at least 0.1% | extracted leaves | 0.396% | 0.514% | 0.362% |
| the same, worst of 10 mismatch samples | at least 0.1% | extracted leaves | 0.367% | | |
| narrowest slicer pulse, worst of 1.08 and 1.32 V at -40 and 105 C | at least 200 ps | extracted leaves | 1518 ps | 1810 ps | 1297 ps |
| the same, worst of 10 mismatch samples | at least 200 ps | extracted leaves | 1608 ps | | |
| active current, worst ring running | at most 250 uA | extracted leaves | 53.9 uA | | |
| disabled leakage, worst of sel 000 and each ring | at most 500 nA | extracted leaves | | | 162 nA |
| model frequency against the transistors at 20 mV, worst ring | at most 3% | model against extracted leaves | 0.067% | 0.084% | 0.031% |
| model shift from 0 to 20 mV against the transistors', worst ring (own row) | at most 10% | model against extracted leaves | 0.92% | 1.79% | 4.01% |
| Delta F over Fmax from the registers, 10,000 windows of 50 us | within 1 count | model and logic | 0 counts | | |
| self-check failures around the model | 0 | model and logic | 0 | | |
| unknown logic outputs after reset (Icarus) | 0 | logic | 0 | | |
| routing, DRC and antenna violations of homtrap_logic | 0 | stock OpenROAD flow | 0 | | |
| worst setup and hold slack, slow and fast corners, 5% derate | at least 0 | stock OpenROAD flow | 0.154 ns | | |
| jitter-limited resolution of Delta F over F, 50 us, worst ring (stretch) | at most 0.05% | estimate from .noise | 0.0049% | 0.0054% | 0.0042% |

The specification asks only for the schematic on the counting and current rows. They run on the extracted
leaves as well, because the models configuration simulates a drawn block from its layout in every bench.

Ring frequencies at the tap and the ALL rings' trap sensitivity (10 mV on the pair at stage 1, signed,
positive for a slow-down), from the rings bench of the same run, gating nothing:

| ring | tt | ss_cold | ff_hot | spread |
|---|---|---|---|---|
| ring_alln | 106.9 MHz, 0.381% | 69.6 MHz, 0.369% | 166.0 MHz, 0.420% | 2.38 |
| ring_allp | 91.1 MHz, 0.319% | 62.4 MHz, 0.323% | 131.7 MHz, 0.312% | 2.11 |
| ring_single | 241.5 MHz | 178.2 MHz | 297.3 MHz | 1.67 |

The ALL rings' spread misses the stretch factor of 2. The drawn rings run about 13% faster than the
first-cut schematic, because a 72 um resistor segment puts less capacitance on its node than one 288 um
device (doc/failures.md). A 50 us window holds f times 25 us counts after the toggle, so about 2,670 counts
(0.04% a count) on ring_alln and 6,040 on ring_single at tt.

The core's own configuration runs the extracted core with no wire load added. Its frequencies agree with
the chain's above within 0.5% on the ALL rings and 1.4% on ring_single:

| ring | tt | ss_cold | ff_hot |
|---|---|---|---|
| ring_alln | 106.4 MHz | 69.3 MHz | 165.2 MHz |
| ring_allp | 90.7 MHz | 62.1 MHz | 131.0 MHz |
| ring_single | 242.4 MHz | 177.7 MHz | 301.4 MHz |

Each drawn block passes DRC and LVS in its own analog configuration, with one row on the block alone at all
three corners (same run, extracted):

| block | area | row | worst figure |
|---|---|---|---|
| ring_alln | 1,811 um2 | narrowest tap pulse, selector as the load (at least 200 ps) | 2980 ps |
| ring_allp | 1,854 um2 | narrowest tap pulse, selector as the load (at least 200 ps) | 3601 ps |
| ring_single | 606 um2 | trap sensitivity, selector and slicer as the load (at least 0.1%) | 0.375% |
| selector | 116 um2 | narrowest output pulse at 350 MHz, slicer as the load (at least 200 ps) | 1409 ps |
| slicer | 216 um2 | narrowest pulse at sliced at 350 MHz (at least 200 ps) | 1399 ps |
| homtrap_core | 7,262 um2 | enable to first slicer edge, every ring (at most 50 ns) | 7.70 ns |

Four planted faults are caught in the same run: a gate driver of ring_single with its pull-up the size of
its pull-down (trap sensitivity 0.044% at ff_hot), a missing series enable in ring_alln's stage 5 (9.8 uA
disabled), ring_single's trap pair left unjoined in the core (the core's LVS) and a readout that sends each
list of extremes out from its fifth place (the extremes bench's self-checks). `scripts/metal_rules.py`
measures LU.b and the wide-metal spacing rules on every GDS and finds no violation.

The crossings of process, passives, supply and temperature are recorded in doc/crossings.md, on the
schematic and on the extracted leaves. Every block works there and meets every limit.

The plot below shows each ring's resistor-loaded node and its tap at tt. The resistive node rises slowly
through the 150 kOhm load and stops short of the rail when the edge comes back round, and the tap inverter,
which trips near the DUT's own switching point, turns it into a sharp edge. ring_single's tap peaks near
1.0 V, because x rises again before its weak pull-up reaches the rail, which still clears the slicer's upper
threshold (about 0.65 VDD) by about 0.2 V. The PNG was drawn by scripts/plot_rings.py from the rings
bench's waveforms of the CI run above; `make plots` draws it from a fresh `signoff sim` of the same bench.

![Rings at tt](doc/rings_tt.png)

The drawn core, from `make layout-plot` (scripts/plot_layout.py on build/gds/homtrap_core.gds): the three
rings with their resistor arrays, the selector and the slicer below them, the channel of Metal3 tracks
between, and the VDD and VSS rails round the whole, VSS outside, with each block's own Metal4 strap pair
down to the bottom rails. The labels are the core's ports on its outline.

![homtrap_core layout](doc/layout_core.png)

What is not built yet, and every figure that is not yet met, would be listed in signoff/pending, which CI prints. It is empty now.

## Running it

The whole circuit at typical, one 0.5 us window on each ring, printing each ring's count, tap frequency and
count error:

    make typical

The tests, as CI runs them (script tests, the logic tests, the drawn core and our own rule script, then
every configuration in signoff/):

    make test

The layout is drawn by one KLayout script into build/gds/, one GDS a block and one for the core:

    make layout

The logic around the real-number model (10,000 windows of 50 us in Verilator), and the logic through the
stock OpenROAD flow into build/flow:

    make extremes
    make flow

Work that stays outside CI, each a recorded run: `make crossings` runs the shortest bench of every block at
the four crossings of process, passives, supply and temperature (doc/crossings.md), `make wire-load` takes
the wires between the blocks from the extracted core into benches/wire_load.inc, `make cmos-traps` and
`make stage-traps` step one gate at a time in ring_single and in the ALL rings, and `make plots`,
`make datasheet-plots` and `make layout-plot` draw the PNGs in doc/.

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Verilator 5 (with --timing), Icarus Verilog, KLayout
with its Python module (klayout.db), Yosys with read_slang, OpenROAD and OpenROAD-flow-scripts (under
`FLOW_HOME`, default /opt/orfs/flow), Python 3 with pytest (and matplotlib for the plots), GNU make, and the
IHP SG13G2 PDK under `PDK_ROOT`. The sign-off is the `signoff` command, which the project needs
and does not ship. `signoff run signoff/homtrap.toml` judges every row of the locked limits, and only a last line
of SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item is on the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| analog | one hand-written SPICE subcircuit a block, and homtrap_core, which joins them |
| layout | the KLayout script that draws every block and the core from the kit's PCells |
| benches | ngspice decks for the benches that signoff runs, and the SystemVerilog testbenches around the model |
| rtl | SystemVerilog for the counter, window, extremes and readout logic, its d_cosim wrapper, and the real-number model of the analog core |
| flow | the configuration, constraints and script of the stock OpenROAD flow on homtrap_logic |
| scripts | edge measurements on the benches' waveforms, the model bench, the flow's figures, the wire loads from the extracted core, the own layout rule script, trap steps, plots |
| signoff | the models configuration, one analog configuration for each drawn block and the core, the project's copy of the locked limits, and the pending list |
| tests | script tests, logic tests, their cases, and the planted faults |
| doc | the datasheet, the plan review table, design failures, the crossings, notes on ring_single, the logic, the model, the flow and the jitter estimate, and the plots |
