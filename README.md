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
that the extracted core gives between them. The benches' kit buffers, flip-flop and inverter are extracted
from the kit's layout too. Every figure here was printed by `signoff run` on commit 8ec97f0, one configuration
at a time; signoff/homtrap.toml took 39 minutes of wall time and 123 CPU minutes there, beside other runs on
this 8-core machine.
Every configuration ended SIGNOFF PASS but signoff/homtrap.toml, whose one failure was the pending row of the
stop search with nothing left failing under it, since removed. The stop row's ss_cold and ff_hot figures come
from `make stop-corners`, a recorded run outside CI. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V,
-40 C, worst-case resistors and capacitors) and ff_hot (1.32 V, 105 C, best-case).

| figure | limit | source | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| count error in a 0.5 us window, worst ring | at most 1 count | extracted leaves | 0.5 | 0.5 | 0.5 |
| enable to first slicer edge, worst ring | at most 50 ns | extracted leaves | 7.04 ns | 9.72 ns | 5.37 ns |
| trap sensitivity of ring_single for 10 mV | at least 0.1% | extracted leaves | 0.380% | 0.499% | 0.347% |
| the same, worst of 10 mismatch samples | at least 0.1% | extracted leaves | 0.373% | | |
| narrowest slicer pulse, worst of 1.08 and 1.32 V at -40 and 105 C | at least 200 ps | extracted leaves | 1577 ps | 1880 ps | 1344 ps |
| the same, worst of 10 mismatch samples | at least 200 ps | extracted leaves | 1664 ps | | |
| narrowest slicer pulse, each ring stopped across the phases of its tap (own row; tt from CI with the search of commit 5714fc8, the corners from the earlier search) | at least 200 ps | extracted leaves | 1702 ps | 1474 ps | 1582 ps |
| active current, worst ring running | at most 250 uA | extracted leaves | 60.9 uA | | |
| disabled leakage, worst of sel 000 and each ring | at most 500 nA | extracted leaves | | | 231 nA |
| model frequency against the transistors at 20 mV, worst ring | at most 3% | model against extracted leaves | 0.007% | 0.017% | 0.008% |
| model shift from 0 to 20 mV against the transistors', worst ring (own row) | at most 10% | model against extracted leaves | 1.18% | 1.64% | 1.11% |
| every stage delay of the ALL rings from its ring's mean at nominal, worst stage (own row) | at most 5% | extracted leaves | 1.45% | 2.83% | 3.76% |
| every stage's trap weight from its ring's mean, worst stage (own row) | at most 10% | extracted leaves | 4.42% | 5.70% | 6.92% |
| Delta F over Fmax from the registers, 10,000 windows of 50 us | within 1 count | model and logic | 0 counts | | |
| self-check failures around the model | 0 | model and logic | 0 | | |
| unknown logic outputs after reset (Icarus) | 0 | logic | 0 | | |
| routing, DRC and antenna violations of homtrap_logic | 0 | stock OpenROAD flow | 0 | | |
| worst setup and hold slack, slow and fast corners, 5% derate | at least 0 | stock OpenROAD flow | 0.154 ns | | |
| jitter-limited resolution of Delta F over F, 50 us, worst ring (stretch) | at most 0.05% | estimate from .noise | 0.0050% | 0.0054% | 0.0043% |

Every row that the specification names extracted reads "met" in signoff's table. The specification asks
only for the schematic on the counting, start-up and current rows, and signoff labels them so, but they run
on the extracted leaves as well, because the models configuration simulates a drawn block from its layout in every
bench. The model bench now times the 0, 10 and 20 mV runs of a ring over the same count_clk periods, and its
shift error is at most 1.64% (ring_allp at ss_cold). It read 7.66% at tt before, because ring_alln's 20 mV
run held one edge fewer than its 0 mV run (doc/model.md).

Ring frequencies at the tap and the ALL rings' trap sensitivity (10 mV on the pair at stage 1, signed,
positive for a slow-down), from the rings bench of the same run, gating nothing:

| ring | tt | ss_cold | ff_hot | spread |
|---|---|---|---|---|
| ring_alln | 87.3 MHz, 0.397% | 58.0 MHz, 0.400% | 130.7 MHz, 0.408% | 2.25 |
| ring_allp | 73.4 MHz, 0.339% | 51.2 MHz, 0.349% | 103.5 MHz, 0.317% | 2.02 |
| ring_single | 232.8 MHz | 171.4 MHz | 286.9 MHz | 1.67 |

The ALL rings' spread misses the stretch factor of 2, and both spreads stand in signoff/pending. The
resistive rise of each node to the next DUT's threshold sets it, and three schematic attempts did not bring
it within 2 at a usable frequency (doc/failures.md, Corner spread of the ALL rings). Over the crossings of
doc/crossings.md (run before the rings' stop flip-flops) the ALL rings stay inside these ranges, while
ring_single runs down to 156.8 MHz and ring_single_p to 98.3 MHz at slow_hot (ss, 1.08 V, 105 C). Their stages are drawn equal, with node wires of the
same length between VSS shields, and that wire slowed them by 18% (ring_alln) and 19% (ring_allp) against the first drawing
(doc/failures.md). The stop flip-flop's clock input and wires slowed ring_single by 3% more. A 50 us window
holds f times 25 us counts after the toggle, so about 2,180 counts (0.046% a count) on ring_alln and 5,820
on ring_single at tt. Fast devices at -40 C are not among the crossings, and they run ring_single faster
than ff_hot: 338.1 MHz at 1.32 V with best-case passives, from one run of the rings bench on commit 2a8a66f,
where the ALL rings stay inside their ranges. A 50 us window there holds 8,453 counts, and the counter
overflows in windows longer than about 380 us (the datasheet's operating conditions).

The core's own configuration runs the extracted core with no wire load added. Its frequencies agree with
the chain's above within 0.2% on the ALL rings and 1.5% on ring_single:

| ring | tt | ss_cold | ff_hot |
|---|---|---|---|
| ring_alln | 87.1 MHz | 57.9 MHz | 130.5 MHz |
| ring_allp | 73.3 MHz | 51.2 MHz | 103.3 MHz |
| ring_single | 234.0 MHz | 171.1 MHz | 291.3 MHz |

Each drawn block passes DRC and LVS in its own analog configuration, with its rows on the block alone at all
three corners (same run, extracted). ring_single_p is a block of the ring array, not of homtrap_core:

| block | area | row | worst figure |
|---|---|---|---|
| ring_alln | 2,774 um2 | narrowest tap pulse over 100 ns, selector as the load (at least 200 ps) | 3785 ps |
| ring_allp | 2,774 um2 | narrowest tap pulse over 100 ns, selector as the load (at least 200 ps) | 4580 ps |
| ring_single | 807 um2 | trap sensitivity, selector and slicer as the load (at least 0.1%) | 0.364% |
| ring_single_p | 851 um2 | trap sensitivity, selector and slicer as the load (at least 0.1%) | 0.433% |
| | | enable to first tap edge from rest (at most 50 ns) | 4.33 ns |
| | | disable to last tap edge (at most 10.2 ns, one period at slow_hot) | 5.54 ns |
| | | supply current at rest (at most 500 nA) | 68.8 nA |
| | | DUT gate and tap at rest, fraction of VDD (at least 0.95) | 0.9999 |
| | | narrowest slicer pulse, stopped across the phases of its tap, tt, the search of commit 5714fc8 (at least 200 ps) | 2734 ps |
| selector | 116 um2 | narrowest output pulse at 350 MHz, slicer as the load (at least 200 ps) | 1409 ps |
| slicer | 216 um2 | narrowest pulse at sliced at 350 MHz (at least 200 ps) | 1399 ps |
| homtrap_core | 11,129 um2 | enable to first slicer edge, every ring (at most 50 ns) | 9.73 ns |

Six planted faults are caught (the figures in parentheses from the runs that added each fault): a gate driver of ring_single with its pull-up the size of its pull-down
(trap sensitivity 0.054% at ff_hot), a missing series enable in ring_alln's stage 5 (9.8 uA disabled),
ring_single's trap pair left unjoined in the core (the core's LVS), a readout that sends each list of
extremes out from its fifth place (the extremes bench's self-checks), and the slicer's output driver fed
from the clock phase instead of the toggle flip-flop, which doubles count_clk and puts the model 49.6% to
51.0% off the transistors, and ring_single_p's enable NAND with its enable pair gated from VDD instead of
its enable, so the ring never stops (33.8 uA at rest at ff_hot against 500 nA). The model fault reruns the model bench at three
corners, about 9 CPU minutes.
`scripts/metal_rules.py` measures LU.b and the wide-metal spacing rules on every GDS and finds no
violation, and the layout script stops when a DUT's channel lies within 3 um of a well (1.5 um inside one
for a pMOS DUT) or farther than 5 um from a ptap1.

Each ring takes its enable through stop_sync, a flip-flop that is set at once when en rises and cleared
only at the ring's next edge after which its enable gate is held at rest, so a disabled ring ends the cycle
under way and stops with no edge in flight (doc/datasheet.md, Stopping a ring). The stop bench (signoff/stop.toml,
a configuration of its own so that the search starts as CI starts) drops en at steps of an
eighth of a tap period from the third crossing of sliced until the count of sliced crossings changes, and
bisects there down to 0.01 ps. The flip-flop samples en once a period, so only a drop near that phase can
meet its sampling edge, and a drop at any other phase stops the ring at the same point of its cycle. Each
run builds only the chain under test, with a 50 ps cap on the time step. Its narrowest pulse, every ring,
extracted:

| ring | tt (CI) | ss_cold | ff_hot | fast devices, 1.32 V, -40 C | latest last edge after en falls |
|---|---|---|---|---|---|
| ring_alln | 5713 ps | 1641 ps | 3785 ps | 3893 ps | 17.97 ns (ss_cold) |
| ring_allp | 6747 ps | 1890 ps | 4570 ps | 4363 ps | 20.52 ns (ss_cold) |
| ring_single | 1702 ps | 1474 ps | 1582 ps | 1348 ps | 9.23 ns (ss_cold) |
| ring_single_p, a block of the array (its own configuration) | 2734 ps | 4021 ps | 2309 ps | 1501 ps | 13.24 ns (ss_cold) |

Before the flip-flop the search gave 25.6 ps on ring_alln, 3.9 ps on ring_allp and 24.7 ps on ring_single
at tt. It then built both chains in every run, took a 20 ps step and began at the fifth crossing; on commit
5714fc8 the three changes cut its CPU time at tt to about a third (ring_alln 512 s to 152 s) and moved the
tt figures by 7.4 ps at most. The corners come from `make stop-corners` with that earlier search on commit
8ec97f0 (106 CPU minutes, outside CI), the ALL rings at ff_hot and fast devices from the same search on
commit 801fd1b, after a fix to its crossing count that left the figures the same, and were not run again. At ss_cold the flip-flop resolves slowly near its sampling point, so there the search finds a
last pulse shortened to 1.6 ns on ring_alln and 1.5 ns on ring_single, though not to a runt (Limitations in the datasheet).

The crossings of process, passives, supply and temperature are recorded in doc/crossings.md, on the
schematic and on the extracted leaves, last with the steps of `make crossings` on commit 28e0cae (edges on
f4709a6) with slow_hot added, before the rings' stop flip-flops. Every block worked there and met every
limit.

The plot below shows each ring's resistor-loaded node and its tap at tt. The resistive node rises slowly
through the 150 kOhm load and stops short of the rail when the edge comes back round, and the tap inverter,
which trips near the DUT's own switching point, turns it into a sharp edge. ring_single's tap peaks near
1.0 V, because x rises again before its weak pull-up reaches the rail, which still clears the slicer's upper
threshold (about 0.65 VDD) by about 0.2 V. The PNG was drawn by `make plots` (scripts/plot_rings.py on a
fresh `signoff sim` of the rings bench at tt) on commit 3179934, before the rings' stop flip-flops.

![Rings at tt](doc/rings_tt.png)

The drawn core, from `make layout-plot` (scripts/plot_layout.py on build/gds/homtrap_core.gds): the three
rings with their resistor arrays and, above each array, its stop flip-flop (one row in the ALL rings, four
stacked rows in ring_single), the selector and the slicer below them, the channel of Metal3 tracks
between, and the VDD and VSS rails round the whole, on Metal3 across and Metal4 up the sides, with each
block's own Metal4 straps down to the bottom rails. Every port of the core is a label on its outline.

![homtrap_core layout](doc/layout_core.png)

### Ring array leaf blocks

The ring array's four leaf blocks are drawn, each signed off in its own analog configuration with its neighbours
as the load (doc/tile_gate.md, doc/row_tree.md and doc/array_power.md). Every row below is met at tt, ss_cold
and ff_hot on the extracted block and at the five crossings (doc/crossings.md). The worst figure over the three
corners is from the CI run on commit 68025b1, and the CI run on 09ac8d7 printed the same. The CPU time of each configuration is its whole `signoff run`
(DRC, LVS, extraction and its bench), measured with `/usr/bin/time` in the tree of the CI run on commit 5555f51,
four configurations side by side on 8 cores, and the bench's own time over its three corners is from `signoff
sim ... --corner tt,ss_cold,ff_hot -j 1` on commit a5cd813, one bench after the other. The same bench took a
third less time on this machine earlier the same day (row_tree 36 s), so these figures vary by that much from
run to run.

| configuration | rows, worst over the corners | configuration CPU | bench CPU |
|---|---|---|---|
| tile_gate | gated_pulse 1420.4 ps (at least 600), gated_hold 0.980 VDDA (at least 0.9), en_on 0.970 VDDA (at least 0.9), en_off 0.023 VDDA (at most 0.1) | 80 s | 55 s |
| row_tree (row_tree_8 and row_tree_24) | tree_pulse 1339.3 ps (at least 600), tree_skew 112.8 ps (at most 400) | 59 s | 52 s |
| array_mux | mux_isolation 0.0112 VDD (at most 0.1), mux_pulse 1410.9 ps (at least 600), mux_off_current 15.2 nA (at most 20) | 64 s | 47 s |
| header | header_drop 7.90 mV (at most 10.8), header_off_current 48.4 nA (at most 90) | 24 s | 7 s |

With power low at ff_hot the header draws 48.4 nA and array_mux 13.7 nA from VDD, against the 90 and 20 nA of
the array's idle budget. tile_gate (4.8 nA) and the row trees (45 and 67 nA) sit behind the header and draw
only while it is on.

### Ring array

homtrap_array joins 64 rings (8 ring_alln, 8 ring_allp, 24 ring_single, 24 ring_single_p), each with its
tile_gate, into four rows, each row's tree into array_mux, and array_mux into one slicer. The header switches
VDDA, the supply of every ring, tile gate and tree. The array is drawn (286.2 by 718.3 um, 205,547 um2) and
passes DRC and LVS flat. doc/datasheet.md (section Ring array) has its pins, the control sequence its logic
must keep, and its figures; doc/array_layout.md, doc/array_rings.md and doc/array_supply.md have the
details.

```
 power ------> header: VDD to VDDA ----------------------------------------+
 row[3:0], column[23:0], run --> tile_gate n --en--> ring n                |
                                     ^---tap---+                           v
                                     +--gated--> row tree --row_out x4--> array_mux -- slicer -- count_clk
                                                                                          ^ clear
```

| pin | dir | meaning |
|---|---|---|
| row0 to row3 | in | one-hot row: ALLN, ALLP, 1N4C, 1P4C |
| column0 to column23 | in | one-hot column; the ALL rows use 0 to 7 |
| run, power, clear | in | enables the selected ring; switches VDDA on and opens array_mux; resets the toggle |
| count_clk | out | half the selected ring's frequency, to the counter |
| VDD, VSS | supply | 1.2 V nominal |

![homtrap_array layout](doc/layout_array.png)

Two configurations judge it. signoff/homtrap_array.toml (analog) holds DRC and LVS of the flat array, the
planted fault (a tile on the wrong column line, which LVS catches) and the idle leakage row on the whole
extracted array. signoff/array.toml holds the rows with a ring running. The flat array costs about 19 times
the core a simulated nanosecond, so those benches compose the extracted leaves of one ring (ring, tile_gate,
row tree, array_mux, header, slicer) with the rest of the array as capacitors that `make array-load` takes
from the extracted array into benches/array_load.inc. Worst figures over tt, ss_cold and ff_hot, from
`signoff run` on commit 8ec97f0 (both SIGNOFF PASS), and each bench's CPU time:

| row | limit | worst | bench CPU |
|---|---|---|---|
| array_idle_leakage, power low, ff_hot, flat extracted array | at most 500 nA | 115.08 nA | 28 s (91 s at three corners) |
| trap_tile and trap_tile_mismatch, ring_single in a tile, 10 mV | at least 0.1% | 0.342% (ff_hot), 0.374% over 10 samples | 7.0 min |
| trap_tile_p and trap_tile_p_mismatch, ring_single_p in a tile | at least 0.1% | 0.421% (ff_hot), 0.411% over 10 samples | 7.2 min |
| array_startup, first slicer edge after the 50 ns settle wait, farthest tile of each row | at most 50 ns | 20.84 ns (ss_cold) | 162 s |
| array_edges, narrowest slicer pulse, fastest ring, 1.08 and 1.32 V | at least 200 ps | 1688.4 ps (ff_hot, 1.32 V) | 73 s |
| array_active_current, one ring running, tt | at most 250 uA | 80.5 uA | 153.5 s at three corners (CI runs two) |
| array_header_drop, ss_cold | at most 10.8 mV | 4.66 mV | (the same bench) |
| array_tiles, nearest against farthest tile, tt | at most 1% | 0.46% | 36 s |

The whole of signoff/array.toml took 1,191 CPU seconds in that run (signoff/homtrap_array.toml took 72 on
commit f69b216), so the array adds about 21 CPU minutes to CI. The bench figures are from `/usr/bin/time
signoff sim`, one bench at a time, on the commits that doc/array_rings.md and doc/array_supply.md name, and
array_startup's on commit 694cbda. At the five crossings the start-up, edges, current and drop rows held too
on commit f69b216, before the rings' stop flip-flops (doc/array_supply.md). Idle, the array draws
115 nA from VDD at ff_hot, about what the header, array_mux and the slicer draw alone. The array's logic
(the ring-number table, power sequencing, the scan and an APB3 interface) is not built yet.

What is not yet met is listed in signoff/pending, which CI prints. It holds the ALL rings' corner spreads,
2.25 (ring_alln) and 2.02 (ring_allp) against the stretch factor of 2, from the run above. The stage trap
weights, pending before on schematic figures, are now measured on the extracted rings and meet their row.

## Running it

The whole circuit at typical, one 0.5 us window on each ring, printing each ring's count, tap frequency and
count error (about 3 CPU minutes, against 6.4 before the counting bench's truncation was mended):

    make typical

The tests, as CI runs them (script tests, the logic tests, the drawn core and our own rule script, then
every configuration in signoff/ side by side, whose wall and CPU times are printed after their logs). CI
on commit ff0f961, from a fresh clone with an empty HOME, took 29.5 minutes and 197 CPU minutes on 8 cores,
against a budget of 30 and 200; signoff/homtrap.toml took 122 of those CPU minutes and ended last:

    make test

The layout is drawn by KLayout into build/gds/, one GDS a block and one for the core:

    make layout

KLayout runs layout/homtrap_layout.py, which finds the files of the block families in its own folder, so a
copy of the tree builds wherever it lies:

| file | contents |
|---|---|
| shared.py | layers, PCell placement, the Block class, the DUT well and tie check, the row placer, port labels, GDS writing |
| rings.py | ring_alln, ring_allp, ring_single and ring_single_p |
| gates.py | selector and slicer, and the ring array's tile_gate, row_tree_8, row_tree_24, array_mux and header |
| core.py | homtrap_core |
| ring_array.py | homtrap_array, with the number of rings a row as a parameter |

These files were split out of the one script of commit e680059 on commit 9b5cab0, with the code moved
unchanged, and they draw the same GDS. We ran `make layout` on both commits in copies of the tree and took
KLayout's XOR (klayout.db, flattened, each layer on its own) of every GDS against its twin. It left 0
differing shapes on every layer of all seven, out of 1,502 shapes on ring_alln, 1,516 on ring_allp, 494 on
ring_single, 515 on ring_single_p, 794 on the selector, 1,404 on the slicer and 6,021 on homtrap_core, and
the labels were the same. Byte for byte, the GDS files differ only in the time stamps of their library and
cell records.
The four planted faults that change the layout were retaken against these files on commit 6447856, and
each patched copy draws the same GDS as the same fault on commit e680059 (the same XOR, 0 differing shapes).

The logic around the real-number model (10,000 windows of 50 us in Verilator), and the logic through the
stock OpenROAD flow into build/flow:

    make extremes
    make flow

Work that stays outside CI, each a recorded run: `make crossings` runs the shortest bench of every block, the rings
bench and the array leaves' benches at the five crossings of process, passives, supply and temperature (doc/crossings.md), `make wire-load` takes
the wires between the blocks from the extracted core into benches/wire_load.inc, `make cmos-traps` steps one gate at a time in ring_single,
`make stage-spread` runs the ALL rings' stage weights over 10 mismatch samples, `make wire-cap` scales every
extracted capacitor by 0.9 and 1.1, `make array-load` takes the capacitances of the extracted array into
benches/array_load.inc, `make array-startup-flat` starts the whole extracted array from power low, `make stop-corners`
runs the stop search at ss_cold, ff_hot and fast devices at 1.32 V and -40 C, and `make plots`,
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
| analog | one hand-written SPICE subcircuit a block, homtrap_core, which joins the core's blocks, the ring array's leaf blocks and dummies, and homtrap_array, which joins them |
| layout | the KLayout scripts that draw every block and the core from the kit's PCells, one file for what the blocks share and one for each block family |
| benches | ngspice decks for the benches that signoff runs, and the SystemVerilog testbenches around the model |
| rtl | SystemVerilog for the counter, window, extremes and readout logic, its d_cosim wrapper, and the real-number model of the analog core |
| flow | the configuration, constraints and script of the stock OpenROAD flow on homtrap_logic |
| scripts | edge measurements on the benches' waveforms, the model bench, the flow's figures, the wire loads from the extracted core and the array's loads from the extracted array, the own layout rule script, trap steps, plots |
| signoff | the models configuration, one analog configuration for each drawn block and the core (the two row trees share one), the crossings, the project's copy of the locked limits, and the pending list |
| tests | script tests, logic tests, their cases, and the planted faults |
| doc | the datasheet, the plan review table, design failures, the crossings, notes on ring_single, the array's leaf blocks (tile_gate, the row trees, array_mux and the header), the logic, the model, the flow and the jitter estimate, and the plots |
