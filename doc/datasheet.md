# homtrap datasheet

homtrap is a random-telegraph-noise and drift monitor for IHP SG13G2. It runs one of three ring
oscillators for a fixed window of the 50 MHz clock, counts the ring's halved edges in a 16-bit ripple
counter, and keeps the five highest and five lowest counts of a run of windows. Firmware shifts them out
and computes Delta F over Fmax as (Nmax - Nmin) / Nmax. ring_alln has five resistor-loaded nMOS stages, so
only nMOS traps move its frequency, and ring_allp mirrors it in pMOS. ring_single has one resistor-loaded
stage whose pull-down is a single minimum-size device under test (DUT), plus four CMOS stages sized so
that their own traps stay small against the DUT's. The IP runs from 1.08 to 1.32 V and from -40 to 105 C
on sg13_lv devices, with no trim.

```
           +-- ring_alln   -- tap_alln --+
 en[2:0] --+-- ring_allp   -- tap_allp --+-- selector -- slicer ------ count_clk --> homtrap_logic --> sdo
           +-- ring_single -- tap_single +      ^      (Schmitt and      ^          counter, window,
                                                |       toggle)          |          extremes, readout
                                             sel[2:0]                  clear
 homtrap_core (analog, drawn)                                                     clk 50 MHz, rst_n
```

Every figure below names its source: extracted (the drawn leaves, extracted capacitance, with the wire load
that the extracted core puts between them), schematic, model (the real-number model of the analog core) or
logic. Unless a row says otherwise, the figures come from `signoff run` on each configuration on commit
8ec97f0, where every configuration ended SIGNOFF PASS but for a pending row with nothing left failing under
it, since removed. The benches' kit cells are extracted from the kit's layout as well. The corners are tt
(1.2 V, 27 C), ss_cold (1.08 V, -40 C, worst-case resistors and capacitors) and ff_hot (1.32 V, 105 C,
best-case). Minimum and maximum are taken over the three corners, and typical is tt, except where a row
names the crossings of doc/crossings.md (supply, temperature, process and passives crossed, with slow_hot at
ss, 1.08 V and 105 C), which come from the steps of `make crossings` on commit 28e0cae, before the rings'
stop flip-flops, whose clock load slowed ring_single by about 3% and the ALL rings by 0.3%. Fast devices
at -40 C are not among the crossings. The rows that name them at 1.32 V with best-case passives come from
one run of the rings bench, `signoff sim signoff/homtrap.toml rings --corner ff_hot --at temp=-40` on commit
2a8a66f, with the stop flip-flops; ring_alln (119.7 MHz) and ring_allp (102.0 MHz) stay inside their
ranges there.

## Pins

The analog core, homtrap_core:

| pin | dir | meaning |
|---|---|---|
| en0, en1, en2 | in | enable of ring_alln, ring_allp, ring_single, one at a time |
| sel0, sel1, sel2 | in | selector control, one-hot; 000 pulls the slicer input low |
| clear | in | resets the toggle flip-flop (high while no window runs) |
| count_clk | out | toggle output, half the ring frequency, to the counter |
| tap_alln, tap_allp, tap_single, selected, sliced | out | inner nets brought out for test and for the bench wire load |
| VDD, VSS | supply | 1.2 V nominal |

The logic, homtrap_logic (clk domain unless noted):

| pin | dir | width | meaning |
|---|---|---|---|
| clk, rst_n | in | 1 | 50 MHz clock, asynchronous active-low reset |
| ring_select | in | 2 | ring to measure: 0 alln, 1 allp, 2 single (3 is refused) |
| window_cycles | in | 16 | window length in clk cycles, 2500 for 50 us (0 is refused) |
| windows | in | 16 | windows in a run (0 is refused) |
| start | in | 1 | a rising edge in idle starts a run |
| count_clk | in | 1 | from the core; clocks the ripple counter |
| load, shift | in | 1 | readout: load the registers, move the next bit to sdo |
| en, sel, clear | out | 3, 3, 1 | to the core |
| count, overflow, count_valid | out | 16, 1, 1 | last window's count and its overflow bit, with a one-cycle strobe |
| busy, refused | out | 1 | a run is in progress; the last start was refused |
| sdo | out | 1 | readout data, most significant bit first |

After a load, sdo shows bit 15 of the highest count, and each shift pulse moves the next bit up. The 192
bits are the five highest counts (highest first), the five lowest (lowest first), the number of windows
left out for overflow and the number of windows sampled, 16 bits each. Only an accepted start clears
them, the highs to 0 and the lows to FFFF, so places that a short run did not fill keep those values.
doc/logic.md has the window sequence and the register table.

## Stopping a ring

A ring stops at one point of its cycle only. Each ring takes its enable through stop_sync, a master-slave
flip-flop whose output is set at once when en rises and cleared only at the ring edge after which the ring's
enable gate is held at rest by its other input. A disabled ring therefore finishes the cycle under way and
comes to rest with no edge in flight, and the slicer never sees a cut edge. The last edge at sliced comes
within about one and a half ring periods of en falling, well inside the logic's four settle cycles.

| ring | flip-flop clocked on | at the stop |
|---|---|---|
| ring_alln | the fall of the tap (through an inverter) | n3 is low and stays low as the stages come to rest |
| ring_allp | the rise of the tap | n3 is high and stays high |
| ring_single | the rise of n4, the enable NAND's output | n3 is low and holds n4 high |
| ring_single_p | the fall of n4 (through an inverter) | the tap is low and holds the NAND's output high |

The flip-flop has no reset, so it can come up set at power-up. Its ring then runs once and stops at its own
next edge, while clear holds the counter. The logic must wait out that cycle after power before a window,
and the array's benches wait 50 ns.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.08 | 1.2 | 1.32 | V |
| temperature | -40 | 27 | 105 | C |
| clk | | 50 | | MHz |
| window before the 16-bit counter overflows, ring_single at ff_hot | | | 450 | us |
| the same, fast devices, best-case passives, 1.32 V and -40 C | | | 380 | us |

The window is 131,070 tap periods of ring_single, in which its halved edges reach 65,535 counts, rounded
down. ring_single runs faster on fast devices at -40 C (338.1 MHz, Characteristics) than at ff_hot, so the
longest window over the operating range is at most 380 us. No run here shows that another case in the range
runs it faster still.

## Characteristics

| figure | min | typ | max | unit | limit | source |
|---|---|---|---|---|---|---|
| ring_alln frequency at the tap | 58.0 | 87.3 | 130.7 | MHz | | extracted, the same over corners and crossings |
| ring_allp frequency at the tap | 51.2 | 73.4 | 103.5 | MHz | | extracted, the same over corners and crossings |
| ring_single frequency at the tap | 171.4 | 232.8 | 286.9 | MHz | | extracted |
| the same, over corners and crossings | 156.8 | | 286.9 | MHz | | extracted, slowest at slow_hot before the stop flip-flop, fastest at ff_hot; fast devices at -40 C are not among the crossings and run it faster |
| the same, fast devices, best-case passives, 1.32 V and -40 C | | | 338.1 | MHz | | extracted, one run of the rings bench on commit 2a8a66f |
| counts in a 50 us window, ring_alln | 1,450 | 2,182 | 3,267 | count | | extracted, f times 25 us |
| counts in a 50 us window, ring_single, corners and crossings | 3,920 | 5,820 | 7,172 | count | | extracted, f times 25 us, the crossings before the stop flip-flop; fast devices at -40 C are not among them |
| the same, fast devices, best-case passives, 1.32 V and -40 C | | | 8,453 | count | | extracted, f times 25 us, the same run |
| ring_single slow-down for 10 mV on the DUT gate | 0.347 | 0.380 | 0.499 | % | at least 0.1 | extracted |
| the same, over corners and crossings | 0.311 | | 0.571 | % | at least 0.1 | extracted, before the stop flip-flop |
| the same, 10 mismatch samples at tt | 0.373 | | 0.421 | % | at least 0.1 | extracted |
| ring_single_p frequency at the tap, a block of the ring array, not of homtrap_core | 121.4 | 159.7 | 193.5 | MHz | | extracted, below |
| the same, over corners and crossings | 98.3 | | 197.8 | MHz | | extracted, slowest at slow_hot, before the stop flip-flop |
| ring_single_p slow-down for 10 mV on the DUT gate, the same | 0.433 | 0.444 | 0.590 | % | at least 0.1 | extracted, below |
| the same, over corners and crossings | 0.349 | | 0.681 | % | at least 0.1 | extracted, before the stop flip-flop |
| ring_single_p disable to its last tap edge | 3.87 | 5.54 | 5.54 | ns | at most 10.2 | extracted, below |
| ring_single_p supply current at rest | 0.33 | 0.99 | 68.8 | nA | at most 500 | extracted, below |
| the same, 20 mismatch samples at tt | 0.424 | | 0.485 | % | at least 0.1 | extracted, below |
| ring_alln slow-down for 10 mV at stage 1 | 0.397 | 0.397 | 0.408 | % | | extracted |
| the same, over corners and crossings | 0.364 | | 0.437 | % | | extracted, before the stop flip-flop |
| ring_allp slow-down for 10 mV at stage 1 | 0.317 | 0.339 | 0.349 | % | | extracted |
| the same, over corners and crossings | 0.317 | | 0.350 | % | | extracted, before the stop flip-flop |
| enable to first slicer edge, worst ring | 5.37 | 7.04 | 9.72 | ns | at most 50 | extracted |
| narrowest slicer pulse, 1.08 and 1.32 V at -40 and 105 C | 1,344 | 1,577 | 1,880 | ps | at least 200 | extracted |
| the same, 10 mismatch samples at tt | 1,664 | | | ps | at least 200 | extracted |
| narrowest slicer pulse, each ring stopped across the phases of its tap, bisected to 0.01 ps | 1,474 | 1,702 | 1,702 | ps | at least 200 | extracted, tt from the search of commit 5714fc8, ss_cold and ff_hot from make stop-corners with the earlier search (README) |
| the same, fast devices at 1.32 V and -40 C, worst ring | 1,348 | | | ps | at least 200 | extracted, make stop-corners |
| last edge at sliced after en falls, worst ring | | 14.2 | 20.5 | ns | | extracted, the stop search |
| count against the tap's edges, 0.5 us window, every ring | 0 | | 0.5 | count | at most 1 | extracted, counter in d_cosim |
| supply current, one ring running, tt | 34.7 | | 60.9 | uA | at most 250 | extracted |
| disabled leakage, ff_hot, sel 000 and each ring selected | 229 | | 231 | nA | at most 500 | extracted |
| jitter-limited resolution, 50 us window, worst ring | 0.0043 | 0.0050 | 0.0054 | % | at most 0.05 (stretch) | estimate from .noise |
| model against transistors at 20 mV, worst ring | 0.007 | 0.007 | 0.017 | % | at most 3 | model against extracted |
| model shift 0 to 20 mV against the transistors', worst ring | 1.11 | 1.18 | 1.64 | % | at most 10 | model against extracted |
| every ALL-ring stage delay from its ring's mean at nominal, worst stage | 1.45 | 1.45 | 3.76 | % | at most 5 | extracted |
| every ALL-ring stage's trap weight from its ring's mean, worst stage | 4.42 | 4.42 | 6.92 | % | at most 10 | extracted |
| Delta F over Fmax from the registers against the model's edges | | 0 | | count | at most 1 | model |
| self-check failures around the model | | 0 | | | 0 | model |
| unknown logic outputs after reset, Icarus | | 0 | | | 0 | logic |
| routing, DRC and antenna violations of homtrap_logic | | 0 | | | 0 | stock OpenROAD flow |
| worst setup and hold slack, slow and fast, 5% derate | | 0.154 | | ns | at least 0 | stock OpenROAD flow |

The ring_single_p rows are not from CI's run of the core. ring_single_p is a block of the ring array, and its
figures come from its own configuration with the core's selector, slicer and wire load on its tap (the
selector, slicer and kit buffers from their netlists): the run above for the corners, and `signoff sim signoff/ring_single_p.toml trap_p --corner tt --samples
20 --seed 1 -j 2` on commit b2a08ff, outside CI and before the stop flip-flop, for the samples.
The ring_single document, under ring_single_p, has its design and the schematic figures.

The current and leakage rows spread over the rings and the selector settings at their one corner rather
than over corners. The ALL rings' frequency spread across the corners is 2.25 (ring_alln) and 2.02
(ring_allp), which misses the stretch factor of 2. ring_single's spread is 1.66. Drawing the ALL rings' stages
equal slowed them by 18% and 19%, from 106.9 and 91.1 MHz at tt.

One count of a 50 us window is 0.046% of ring_alln's frequency at tt and 0.017% of ring_single's, so a
single 10 mV trap on ring_single moves its count by about 22 counts and one on ring_alln's stage 1 by
about 9.

Extracted wire capacitance is nominal at every corner. The kit's capacitor corners (wcs and bcs) scale only
its MIM capacitor model, so the capacitors that extraction finds between the wires stay as drawn at ss_cold
and ff_hot. `make wire-cap` scales all 815 extracted capacitors of the leaves and kit cells, and the five of
the wire load between the blocks, by 0.9 and by 1.1 at tt (commit 98dda87, before the stop flip-flop, 6.7 CPU
minutes, extracted):

| ring | capacitors times 0.9 | as extracted | times 1.1 |
|---|---|---|---|
| ring_alln | 92.0 MHz (+5.1%) | 87.5 MHz | 83.4 MHz (-4.6%) |
| ring_allp | 77.4 MHz (+5.2%) | 73.6 MHz | 70.2 MHz (-4.7%) |
| ring_single | 249.1 MHz (+3.9%) | 239.8 MHz | 231.2 MHz (-3.6%) |

A wire capacitance 10% off would move every frequency above by about half that, on top of the corners.

## Area

From the drawn GDS (`make layout`), the bounding box of each top cell:

| block | area |
|---|---|
| ring_alln, with its stop flip-flop | 2,774 um2 |
| ring_allp, the same | 2,774 um2 |
| ring_single, the same | 807 um2 |
| ring_single_p, a block of the ring array, not of homtrap_core | 851 um2 |
| selector | 116 um2 |
| slicer with toggle | 216 um2 |
| homtrap_core | 11,129 um2 |
| tile_gate, a block of the ring array | 233 um2 |
| row_tree_8 and row_tree_24, blocks of the ring array | 164 and 416 um2 |
| array_mux and header, blocks of the ring array | 145 and 69 um2 |
| homtrap_array, 64 rings and their tile gates, row trees, array_mux, header and slicer (286.2 by 718.3 um) | 205,547 um2 |
| homtrap_logic, standard cells (3,580 cells, flow core 144,426 um2) | 56,566 um2 |

![homtrap_core layout](layout_core.png)

## Curves

Ring frequency over supply at 27 C and over temperature at 1.2 V, tt process, extracted leaves, from
`make datasheet-plots` (the rings bench with `--at vdd` and `--at temp`, commit 3179934, before the rings'
stop flip-flops, which slowed ring_single by about 3% and the ALL rings by 0.3%):

![ring frequency](ring_frequency.png)

Trap sensitivity at each corner, extracted leaves: ring_single from the trap bench, and the ALL rings'
stage 1 from the model bench's 10 mV runs (scripts/plot_datasheet.py on the run folders of the CI run on commit 8159a50, before the model bench timed its runs over equal periods and before the stop flip-flops):

![trap sensitivity](trap_sensitivity.png)

The extremes bench's main run, 10,000 windows of 50 us of the model of ring_alln with two traps on its
stage 1 pair (10 mV and 6 mV), from `make extremes` with the window record on commit e567052 (the extremes
step of `make datasheet-plots`). The four levels of the two traps are plain in the histogram, and the
registers give Nmax 2184, Nmin 2170 and Delta F over Fmax 0.641%, exactly what the model's own edges give:

![extremes bench](extremes_counts.png)

## Stage delays of the ALL rings

Each stage delay is the sum of the stage's rise and fall delays at VDD/2, from the stages bench on the
extracted rings, each loaded as in the core, in the run on commit 09ac8d7, before the stop flip-flops (row stage_balance). The limit is every
stage within 5% of its ring's mean.

| stage | ring_alln tt | ss_cold | ff_hot | ring_allp tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| 1 | 2,321 ps | 3,504 ps | 1,531 ps | 2,752 ps | 3,963 ps | 1,936 ps |
| 2 | 2,268 ps | 3,453 ps | 1,503 ps | 2,706 ps | 3,923 ps | 1,902 ps |
| 3 | 2,256 ps | 3,327 ps | 1,565 ps | 2,686 ps | 3,767 ps | 1,978 ps |
| 4 | 2,301 ps | 3,516 ps | 1,468 ps | 2,744 ps | 3,984 ps | 1,883 ps |
| 5 | 2,285 ps | 3,393 ps | 1,572 ps | 2,699 ps | 3,827 ps | 1,944 ps |
| worst from the mean | 1.5% | 3.2% | 3.9% | 1.3% | 3.2% | 2.5% |

The trap pins of each ring sit side by side, so the core's join of them adds 0.18 fF to ring_alln's node 5
and 0.19 fF to ring_allp's, the joined node of the extracted core (`signoff run signoff/homtrap_core.toml`,
commit b6f85c5) against the two pins of the extracted leaf.

## Trap weight of every stage

A trap in any DUT of an ALL ring moves its frequency, and the ring's figure is only fair if every DUT weighs
alike. The stage_traps bench measures each stage's weight on the extracted rings: a 10 mV source in series
with one DUT gate at a time (below the net for an nMOS, above it for a pMOS), six periods a step, both rings in
one deck with the core's selector and wire load. The figures below are its slow-down in frequency, from
`signoff sim signoff/homtrap.toml stage_traps --corner tt,ss_cold,ff_hot` on commit 30a2e48 (about 3 CPU
minutes for the three corners). Our row, stage_trap_balance, asks every stage to stay within 10% of its
ring's mean.

| stage | ring_alln tt | ss_cold | ff_hot | ring_allp tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| 1 | 0.398% | 0.401% | 0.410% | 0.339% | 0.350% | 0.318% |
| 2 | 0.409% | 0.411% | 0.420% | 0.346% | 0.358% | 0.326% |
| 3 | 0.380% | 0.380% | 0.390% | 0.321% | 0.324% | 0.303% |
| 4 | 0.408% | 0.400% | 0.432% | 0.327% | 0.327% | 0.316% |
| 5 | 0.382% | 0.384% | 0.390% | 0.322% | 0.332% | 0.299% |
| worst from the mean | -4.0% | +4.0% | +5.9% | +4.5% | +5.9% | +4.3% |

On the schematic, stage 4 stood 16% (ring_alln) and 19% (ring_allp) above the mean (an earlier schematic
bench of the same kind, commit 47b3503), because node 3 also carries the tap inverter's gate. The drawn
rings carry extra wire on nodes 1, 2, 4 and 5 to match the stage delays, and that wire stands in for the
tap gate's load, so the extracted weights are level. We add no dummy gates while the wire stands, as they
would load those nodes twice.

Mismatch of the minimum DUTs spreads the weights much further, and that spread is what the monitor
measures, so it is recorded here and not gated. `make stage-spread` runs the bench on 10 mismatch samples at
tt (commit 30a2e48, about 12 CPU minutes, extracted):

| ring | stage | mean of 10 samples | sigma | lowest | highest |
|---|---|---|---|---|---|
| ring_alln | 1 | 0.408% | 0.021% | 0.380% | 0.458% |
| ring_alln | 2 | 0.415% | 0.021% | 0.378% | 0.443% |
| ring_alln | 3 | 0.381% | 0.034% | 0.334% | 0.439% |
| ring_alln | 4 | 0.400% | 0.017% | 0.360% | 0.419% |
| ring_alln | 5 | 0.374% | 0.029% | 0.332% | 0.428% |
| ring_allp | 1 | 0.346% | 0.017% | 0.316% | 0.365% |
| ring_allp | 2 | 0.334% | 0.015% | 0.308% | 0.356% |
| ring_allp | 3 | 0.325% | 0.011% | 0.302% | 0.339% |
| ring_allp | 4 | 0.330% | 0.016% | 0.308% | 0.361% |
| ring_allp | 5 | 0.321% | 0.025% | 0.276% | 0.352% |

Within one sample, a stage's weight falls between 16.4% below and 14.6% above that sample's mean for
ring_alln, and between 17.2% below and 9.2% above for ring_allp. Each sample's worst stage is 11.5%
(ring_alln) and 8.1% (ring_allp) from its mean, on average over the samples.

## Trap noise of ring_single's CMOS devices

Each device of ring_single was stepped by 10 mV in turn (`make cmos-traps`, schematic, tt, recorded on
commit 7c9a948). A device's trap noise scales as its sensitivity over the root of its gate area, so the
last column compares every device with the DUT on that scale. Taken together, as the root of the sum of
squares, the CMOS devices add 0.58 times the DUT's own trap noise.

| device | W/L (um) | area over DUT | % per 10 mV | area-scaled |
|---|---|---|---|---|
| DUT | 0.15/0.13 | 1.0 | 0.330 | 0.330 |
| tap pull-down | 2/0.4 | 41.0 | 1.015 | 0.158 |
| tap pull-up | 0.5/0.4 | 10.3 | 0.176 | 0.055 |
| gate driver pull-down | 1.5/0.13 | 10.0 | 0.158 | 0.050 |
| gate driver pull-up | 0.35/2.2 | 39.5 | 0.300 | 0.048 |
| second inverter pull-down | 0.4/0.9 | 18.5 | 0.193 | 0.045 |
| second inverter pull-up | 1.5/0.13 | 10.0 | 0.120 | 0.038 |
| NAND devices | 1.5/0.13 | 10.0 | 0.083 or less | 0.026 or less |

## Ring array

homtrap_array is a second top level beside homtrap_core. It holds 64 rings of four types, each with a tile
gate, behind one slicer: 8 ring_alln, 8 ring_allp, 24 ring_single and 24 ring_single_p (its pMOS mirror).
The rings, tile gates and row trees run from VDDA, which a header switches from VDD, so the array idles on
the leakage of the header, array_mux and the slicer. It is drawn, and it meets every row of its own
configurations below. Its logic (the ring-number table, power sequencing, the scan and its register
interface) is not built yet, so its benches drive row, column, run, power and clear from sources through kit
buffers. homtrap_core and its figures above are unchanged.

```
                 VDD --> header --> VDDA: every ring, tile gate and row tree
                           ^
 power ------------------+-------------------------------------------------+
 row[3:0]    --+                                                           |
 column[23:0]--+--> tile_gate n --en--> ring n                             v
 run         --+        ^    |                                         array_mux -- selected -- slicer -- count_clk
                        +tap-+--gated--> row_tree of its row -- row_out --^ x4                   ^
                                                                                               clear
 row 0: 8 ring_alln, row 1: 8 ring_allp (row_tree_8), row 2: 24 ring_single, row 3: 24 ring_single_p (row_tree_24)
```

| pin | dir | meaning |
|---|---|---|
| row0 to row3 | in | one-hot row line: 0 ALLN, 1 ALLP, 2 1N4C, 3 1P4C |
| column0 to column23 | in | one-hot column line; the ALL rows use column0 to column7 |
| run | in | enables the selected ring |
| power | in | turns the header on (VDDA) and opens array_mux |
| clear | in | resets the slicer's toggle flip-flop |
| count_clk | out | toggle output, half the selected ring's frequency, to the counter |
| VDD, VSS | supply | 1.2 V nominal |

Ring n (0 to 63) is ALLN for 0 to 7 (row0, column n), ALLP for 8 to 15 (row1, column n - 8), 1N4C for 16 to
39 (row2, column n - 16) and 1P4C for 40 to 63 (row3, column n - 40). Every pin is a label on the array's
bottom edge.

A run raises power first and waits for VDDA, then sets row and column, releases clear and raises run. The
benches wait 10 ns after power, release clear 5 ns after the selection and raise run 1 ns later. A ring
whose tap idles high (ring_allp, ring_single_p) sends one edge to the slicer when its row is selected,
0.8 to 3.0 ns later over the corners and crossings, and clear must outlast it. In the flat extracted array
VDDA comes within 1% of VDD 12.6 to 17.6 ns after power rises (doc/array_supply.md, section Start-up of the
flat array), and a ring whose stop flip-flop comes up set runs one cycle after that, so the logic waits at
least 50 ns after power before a window. Between runs, run falls first and power last, with row and column low while power is low.

Drawn, the array is 286.2 by 718.3 um (205,547 um2). The leaves take about half of it, and the rest is the channels
under the tiles, the control bus at the left edge and the supply margin at the right (doc/array_layout.md).

![homtrap_array layout](layout_array.png)

The benches with a running ring do not simulate the flat array. Each composes the leaves that one ring
exercises, from their extracted layouts (the ring, its tile_gate, the row tree, array_mux, the header, the
slicer, and the kit buffers), with the rest of the array as capacitors that `make array-load` takes from the
extracted array: VDDA's capacitance (7.26 pF), each control line whole, and each wire between leaves
(benches/array_load.inc). They leave out the strap resistance, which capacitance-only extraction does not
give, and the other rings' leakage, which the flat array's own row takes. The idle leakage row runs the
whole array extracted flat. Figures from `signoff run signoff/array.toml -j 2` and `signoff run
signoff/homtrap_array.toml -j 2` on commit 8ec97f0, both SIGNOFF PASS, and the crossings from the loop of
`make crossings` run by hand on commit f69b216, before the rings' stop flip-flops and with a 10 ns wait:

| row | limit | tt | ss_cold | ff_hot | worst at the crossings |
|---|---|---|---|---|---|
| array_idle_leakage, current from VDD with power and every line low, flat array | at most 500 nA | 0.86 nA | 0.08 nA | 115.08 nA | |
| trap_tile, ring_single's slow-down for 10 mV at tile 0 of row 2 | at least 0.1% | 0.382% | 0.494% | 0.342% | |
| trap_tile_mismatch, the same over 10 samples at tt | at least 0.1% | 0.374% to 0.417% | | | |
| trap_tile_p, ring_single_p's slow-down for 10 mV at tile 0 of row 3 | at least 0.1% | 0.430% | 0.580% | 0.421% | |
| trap_tile_p_mismatch, the same over 10 samples at tt | at least 0.1% | 0.411% to 0.451% | | | |
| array_startup, power from low, then the first slicer edge after the 50 ns wait, farthest tile, worst row | at most 50 ns | 15.91 ns | 20.84 ns | 13.31 ns | 19.05 ns (slow_hot) |
| array_edges, narrowest slicer pulse, ring_single at the farthest tile, 1.08 / 1.32 V | at least 200 ps | 2310.3 / 1865.7 ps | 2820.4 / 1912.9 ps | 2104.3 / 1688.4 ps | 1558.5 ps (fast_slow_passives, 1.32 V) |
| array_active_current, from VDD with one ring running, worst ring (ring_single) | at most 250 uA | 80.5 uA | | | 112.7 uA (fast_slow_passives) |
| array_header_drop, VDD minus VDDA over a ring period, worst ring (ring_single) | at most 10.8 mV | | 4.66 mV | | 8.21 mV (fast_slow_passives) |
| array_tiles, ring_single at the nearest against the farthest tile of row 2 | at most 1% | 0.46% | | | |

The tt and ss_cold leakage figures are from `signoff sim signoff/homtrap_array.toml array_leakage` on commit
b2c1154, before the stop flip-flops, whose array differs in the placement of its rows and spines. With power
low the flip-flops sit behind the header, and the ff_hot figure is the same as before them. The active
current and the drop at ff_hot, printed but not judged there, are 125.1 uA and 9.44 mV, with 91.5 uA through
the header, above the 60 uA it was sized for (doc/array_supply.md). In a tile, ring_single runs at
229.59 MHz and ring_single_p at 151.69 MHz at tt (168.07 and 115.74 MHz at ss_cold, 282.51 and 182.25 MHz
at ff_hot), slower than on the core's selector path, so the array's model takes its ring frequencies from
these benches (doc/array_rings.md has the comparison, from before the stop flip-flops).

Idle, with power low, the array draws 115.08 nA from VDD at ff_hot, about what its leaves draw alone
(header 48.4 nA, array_mux 13.7 nA and the slicer about 52 nA). With power high and no ring running, the
tile gates and row trees add their own current behind the header (below).

### Leaf blocks

The four leaf blocks below were drawn and signed off first, each in a configuration of its own with its
neighbours as the load, and each keeps that configuration.

| block | supply | function | area |
|---|---|---|---|
| tile_gate | VDDA | enables its ring when selected and run is high, and passes the ring's tap (inverted) into its row's tree, high while unselected. Its tap carries a copy of the core's selector path | 233 um2 (6.8 by 34.3 um) |
| row_tree_8, row_tree_24 | VDDA | NAND, NOR and NAND levels combining the gated taps of an ALL row (8) or a single row (24) | 164 and 416 um2 |
| array_mux | VDD | gates each row output with power and combines the four for the slicer | 145 um2 |
| header | VDD | pMOS switch from VDD to VDDA (26.4/0.2 um in twelve fingers), on while power is high | 69 um2 |

Every row, with the block under test extracted and its neighbours and the kit buffers from their
schematics, from the CI run on commit 68025b1 (the CI run on 09ac8d7 printed the same). The crossings are the steps of `make crossings`
on commit 394391a (doc/crossings.md).

| row | limit | tt | ss_cold | ff_hot | worst at the crossings |
|---|---|---|---|---|---|
| gated_pulse, narrowest pulse at gated for a 350 MHz tap, into the row wire, row_tree_24 and array_mux | at least 600 ps | 1427.6 ps | 1426.9 ps | 1420.4 ps | 1411.6 ps |
| gated_hold, gated while row or column is low and the tap toggles | at least 0.9 VDDA | 0.980 | 0.980 | 0.981 | 0.980 |
| tree_pulse, narrowest pulse at out from the farthest tile at 350 MHz, row_tree_8 / row_tree_24 | at least 600 ps | 1396.9 / 1430.0 ps | 1339.3 / 1357.1 ps | 1424.3 / 1406.9 ps | 1343.7 ps |
| tree_skew, rise against fall delay from the tap to out, row_tree_8 / row_tree_24 | at most 400 ps | 51.3 / 18.2 ps | 112.8 / 95.0 ps | 16.4 / 12.4 ps | 104.6 ps |
| mux_isolation, largest excursion of out with power low and every input toggling | at most 0.1 VDD | 0.0106 | 0.0092 | 0.0112 | 0.0112 |
| mux_pulse, narrowest pulse at out, each input in turn at 350 MHz | at least 600 ps | 1422.7 ps | 1411.6 ps | 1410.9 ps | 1396.7 ps |
| header_drop, VDD minus VDDA at 60 uA | at most 10.8 mV | 7.04 mV | 7.90 mV | 6.18 mV | 9.88 mV (slow_hot) |
| en_on, en while selected and run is high, the tap toggling | at least 0.9 VDDA | 0.970 | 0.972 | 0.971 | 0.970 |
| en_off, en while row or column is low, the tap toggling | at most 0.1 VDDA | 0.017 | 0.015 | 0.023 | 0.023 |
| header_off_current, from VDD with power low and VDDA at VSS | at most 90 nA | 0.32 nA | 0.003 nA | 48.4 nA | 48.4 nA |
| mux_off_current, from VDD with power low and every input at mid-supply | at most 20 nA | 0.12 nA | 0.005 nA | 15.2 nA | 15.2 nA |

Current of each leaf at rest, from the same runs. The header and array_mux are read with power low, which
is what the array draws from VDD between runs (the header with VDDA held at VSS, the worst for its off
current). tile_gate and the row trees sit behind the header, so they draw only while power is high, and
they are read at full VDDA with their inputs idle.

| block | condition | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| header | power low, VDDA at VSS | 0.32 nA | 0.003 nA | 48.4 nA |
| array_mux | power low, inputs low | 0.13 nA | 0.006 nA | 13.7 nA |
| array_mux | power low, inputs at mid-supply | 0.12 nA | 0.005 nA | 15.2 nA |
| tile_gate | row, column and run low, tap low / high | 0.11 / 0.04 nA | 0.012 / 0.003 nA | 4.78 / 4.26 nA |
| row_tree_8 / row_tree_24 | every input high | 0.29 / 0.38 nA | 0.008 / 0.015 nA | 45.2 / 67.3 nA |

With power low at ff_hot the header and array_mux draw 62 nA from VDD, against the 90 and 20 nA that the
array's idle budget of 500 nA gives them. In the header's own bench, with 3 pF and 60 uA on VDDA, VDDA
settles within 1% of VDD 2.4 to 4.0 ns after power rises (5.3 ns at slow_hot). The drawn array puts more on
it, and the flat array's figure is in the section above.

With every leaf extracted, ring_single and ring_single_p run within 0.63% of their frequency on the core's
selector path when tile_gate is their load, at tt, ss_cold and ff_hot (doc/tile_gate.md, a scratch run on
commit c327ce8). In the drawn array, with its tap wire and the header's drop, they run 1.2% to 2.0% slower
than on the core's path (above).

## Limitations

- The ALL rings' frequency spread across the corners exceeds 2 (stretch row, recorded, gating nothing).
- The jitter figure is an estimate from `.noise` at static switching points, and flicker noise above
  20 kHz is taken as white (doc/jitter.md).
- The CMOS-device table is a schematic figure at tt only.
- Extracted wire capacitance is nominal at every corner (above, under the characteristics).
- start must be synchronous to clk. The count crosses into clk without a synchroniser, four settle cycles
  after the ring stops, which the flow's constraints declare as a false path.
- Only one ring may be enabled and selected at a time. The model takes the lowest ring that is both.
- The model has no jitter and uses the 0 mV start delay whatever the traps' states. Its parameters are
  taken at the three corners only.
- The ngspice co-simulation wrapper carries 8 bits of windows (up to 255), because ngspice's shim handles
  at most 32 bits a vector. The logic itself takes 16.
- homtrap_array's running rows compose the leaves of one ring with the rest of the array as capacitors, so
  they leave out the VDDA and VSS strap resistance (about 2 mV at 60 uA for the farthest ring, by hand) and
  the coupling between neighbouring tiles. Only the idle leakage row and the recorded flat start-up run the
  whole array.
- The array's trap rows hold at the three corners. trap_tile_p's run is long enough for ring_single_p at
  those corners, not at slow_hot, where it runs near 98 MHz.
- The array has no logic yet. Its benches drive the control lines from sources, so the control sequence
  above is what the logic must keep.
- At ss_cold a stop flip-flop that samples en within picoseconds of its clock edge resolves slowly (a time
  constant of about 0.9 ns, against 65 ps at tt, schematic). The stop search, bisected to 0.01 ps, then finds
  a last pulse shortened to 1.6 ns at ss_cold (ring_alln), never under 200 ps, but an en that falls still closer to
  the edge can leave a narrower one. A second flip-flop stage would give it a whole ring period more.
- The stop flip-flops have no reset. One can come up set at power-up and run its ring once, and the
  simulator's operating point does not settle their state either, so every bench sets them at rest.
- The model stops a ring at once when en falls, while the circuit finishes the cycle under way, so the
  transistors can count one edge more than the model at the end of a window.

## Pending

Every row, block and fault of the specification is built, and every binding row is met. signoff/pending,
which CI prints, holds the one stretch figure that is not met: the ALL rings' corner spread, 2.25 and 2.02
against a factor of 2. doc/failures.md has the analysis and the three attempts.

Beyond the specification, homtrap_array and its four leaf blocks meet every row of their own
configurations, at the three corners and, for the array's start-up, edges and current, at the five
crossings. The array's logic is not built yet.
