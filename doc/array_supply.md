# Array start-up, edges and supply

A running ring in the flat extracted array costs about 19 times the core per simulated nanosecond, so the
array's benches with a running ring do not simulate all 64 rings. Each composes the leaves that one ring
exercises, all from their extracted layouts: the ring at tile 0 of its row with its tile_gate, the row's
tree, array_mux, the header and the slicer. The rest of the array enters as capacitors to VSS, from the
parameters of benches/array_load.inc: VDDA's capacitance, each control line at the kit buffer that drives
it, and the wires between the ring, its tile, its tree input, array_mux and the slicer. The parameters are
hand estimates today. They will be written from the extracted array under the same names, and the benches
use only the names.

The composition is benches/array_rows.inc, shared by the three benches. A deck parameter (row, 0 to 3)
picks one ring, and the other rows are left out of the netlist with `.if`, so each run holds only the
devices it exercises.

| row | ring | leaf | tree | idle tap |
|---|---|---|---|---|
| 0 | 0 | ring_alln | row_tree_8 | low |
| 1 | 8 | ring_allp | row_tree_8 | high |
| 2 | 16 | ring_single | row_tree_24 | low |
| 3 | 40 | ring_single_p | row_tree_24 | high |

Tile 0 of each row is on in0 of its tree, the tree's slowest input, and is the farthest from array_mux. The
other tree inputs are tied to VDDA, where the unselected tiles hold them, and the idle trees' outputs are
tied to VSS. The slicer's count_clk carries 8 fF (the first counter flip-flop's clock pin, 3 fF in the
kit's Liberty, and 5 fF of wire). The composition leaves out the other 63 rings, their tiles and the idle
trees except as c_vdda, so it leaves out their idle leakage, which the flat array's leakage row takes. It
also leaves out the strap resistance of VDDA and VSS, because the extraction holds capacitance only.

## Control sequence

The controls come from sources through kit buffers on a supply of their own (VLOGIC), so that VDD carries
only the array. They follow the order of the array's logic.

| event | array_startup | array_edges, array_current |
|---|---|---|
| power rises | 2 ns, onto a discharged array | high from the start |
| row and column rise (end of the settle wait) | 12 ns | 1 ns |
| clear is released | 17 ns | 6 ns |
| run rises | 18 ns | 7 ns |

The settle wait in array_startup is 10 ns. ring_allp and ring_single_p idle with the tap high, so
selecting their row sends a rising edge through the tree and array_mux to the slicer before the ring
starts. That edge reaches sliced 1.0 to 2.9 ns after row rises (slowest at ss_cold), so clear is released
5 ns after the selection, so that the counter does not take it. The logic must keep the same order with at least
this margin.

## Start-up

array_startup raises power with VDDA held at VSS by `.ic`, and then runs each row in turn. The figure is the
time from row rising (the end of the settle wait) to the first edge at sliced after run rises, which is a
rise for rows 0 and 2 and a fall for rows 1 and 3. Each run pauses as run starts to rise to read which way
sliced idles, and stops at that first edge. A run that reaches 62 ns (50 ns after the settle wait) without
it fails. The bench also prints how long VDDA takes to come within 1% of VDD after power rises, and the
selection edge of the rows that idle high.

Figures from `signoff run signoff/array.toml -j 2` on commit bfc3474, leaves and kit buffers extracted:

| corner | VDDA within 1% | row 0 | row 1 | row 2 | row 3 | selection edge, rows 1 and 3 |
|---|---|---|---|---|---|---|
| tt | 2.93 ns | 14.02 ns | 14.72 ns | 10.99 ns | 11.71 ns | 1.52, 1.71 ns |
| ss_cold | 3.75 ns | 18.08 ns | 18.68 ns | 13.64 ns | 14.72 ns | 2.59, 2.88 ns |
| ff_hot | 2.43 ns | 11.76 ns | 12.53 ns | 9.73 ns | 10.51 ns | 1.03, 1.17 ns |

The row array_startup asks for at most 50 ns. The ALL rings are the slowest to start, because their first
edge travels once round five resistor-loaded stages. Each first edge includes the 6 ns from row to run.

## Edges

array_edges runs ring 16 (ring_single, the fastest ring type at every corner and crossing) for about five
periods and hands sliced to `scripts/waveform.py pulses` from 7 ns on. The row array_edges takes the
narrowest high or low pulse at 1.08 and 1.32 V at each corner, and asks for at least 200 ps. The
architecture aims at 600 ps.

Figures from the same run (commit bfc3474, extracted):

| corner | ring at 1.08 V | narrowest pulse | ring at 1.32 V | narrowest pulse |
|---|---|---|---|---|
| tt | 199.3 MHz | 2219.8 ps | 270.9 MHz | 1834.3 ps |
| ss_cold | 173.1 MHz | 2713.4 ps | 249.9 MHz | 1880.6 ps |
| ff_hot | 227.7 MHz | 2046.6 ps | 290.5 MHz | 1636.5 ps |

At ff_hot and 1.32 V the half period is 1.72 ns and the narrower phase is 1636.5 ps, so the ring's own tap,
the tile, the tree, array_mux and the slicer together make the two phases differ by about 170 ps, inside the
0.4 ns that the tree alone is budgeted.

## Current and header drop

array_current runs each row's ring in turn with VDDA up from the start, and averages over the ring's second
whole period (second to third tap rise). It prints the current from VDD (the header with everything on
VDDA, array_mux and the slicer), the header's own current, and VDD minus the mean of VDDA. Every ring is
judged, so the rows hold for the fastest ring and for the one that draws the most, which is ring_single at
every corner. ring_single's tile, tree, array_mux and slicer switch at its frequency, so it draws more
than the resistor-loaded ALL rings.

Figures at tt and ss_cold from the same run, at ff_hot from `signoff sim signoff/array.toml array_current
--corner tt,ss_cold,ff_hot -j 1` on commit bfc3474, extracted. Each entry is the VDD current, the header
current and the drop.

| corner | ring 0 | ring 8 | ring 16 | ring 40 |
|---|---|---|---|---|
| tt | 45.2 uA, 36.0 uA, 4.22 mV | 40.6 uA, 32.7 uA, 3.83 mV | 80.8 uA, 55.3 uA, 6.49 mV | 54.4 uA, 37.5 uA, 4.40 mV |
| ss_cold | 29.9 uA, 24.6 uA, 3.22 mV | 27.0 uA, 22.2 uA, 2.91 mV | 50.2 uA, 34.1 uA, 4.47 mV | 35.5 uA, 24.3 uA, 3.18 mV |
| ff_hot | 69.9 uA, 53.7 uA, 5.54 mV | 62.7 uA, 49.5 uA, 5.11 mV | 126.5 uA, 89.2 uA, 9.21 mV | 84.4 uA, 60.3 uA, 6.21 mV |

The row array_active_current asks for at most 250 uA at tt, and array_header_drop for at most 10.8 mV at
ss_cold. The largest header current is at ff_hot (89.2 uA), above the 60 uA the header was sized for, and
its drop of 9.21 mV there is 0.7% of 1.32 V. The drop leaves out the straps, which add well under a
millivolt (Array mux and header, section Results).

## Crossings

`make crossings` runs the three benches with signoff/crossings/array.toml at the crossings of
signoff/crossings/corners.toml. The figures below are from its loop, run by hand with `-j 2` and a run
folder of its own for each bench, on commit bfc3474, extracted. The edges bench sets 1.08 and 1.32 V at
each crossing, so its slow_cold_high and slow_hot entries at 1.08 V are those of ss_cold and of slow_hot.

| crossing | start-up, worst row | narrowest pulse, 1.08 / 1.32 V | VDD current, ring 16 | header drop, worst ring |
|---|---|---|---|---|
| slow_cold_high | 15.36 ns | 2713.4 / 1880.6 ps | 90.7 uA | 6.20 mV |
| fast_hot_low | 13.85 ns | 2046.6 / 1636.5 ps | 76.2 uA | 6.70 mV |
| slow_hot | 18.08 ns | 2654.1 / 2230.6 ps | 46.8 uA | 5.26 mV |
| slow_fast_passives | 17.40 ns | 2354.4 / 1833.9 ps | 52.9 uA | 4.72 mV |
| fast_slow_passives | 13.35 ns | 2248.8 / 1557.5 ps | 122.0 uA | 8.90 mV |

Every figure meets its row's limit at every crossing. ring_single is the fastest ring at each of them, and
draws the most. VDDA comes within 1% in 2.42 to 4.36 ns (slowest at slow_hot), and the selection edge
takes at most 2.88 ns (slow_fast_passives, as ss_cold).

## Start-up of the flat array

`make array-startup-flat` runs benches/array_startup_flat.sp with signoff/recorded/array_flat.toml, outside
CI, at tt, ss_cold and ff_hot. The deck instances homtrap_array whole, with its ports as in
analog/homtrap_array.spice, and runs ring 0 (ALLN) and ring 40 (1P4C) in turn with the control sequence of
array_startup. Column lines 1 to 23 are tied to VSS. The drawn array is not there yet, so the deck was run
on the schematic:

| corner | VDDA within 1% | ring 0 | ring 40 |
|---|---|---|---|
| tt | 6.08 ns | 10.95 ns | 8.99 ns |
| ss_cold | 6.85 ns | 13.23 ns | 10.25 ns |
| ff_hot | 5.97 ns | 9.60 ns | 8.60 ns |

These figures come from `signoff sim signoff/recorded/array_flat.toml array_startup_flat --corner tt
--schematic -j 1` (164 CPU seconds) and the same with `--corner ss_cold,ff_hot -j 2` (512 CPU seconds for
the two), both on commit bfc3474. The schematic has no wires, so its rings
start sooner than the composed extracted ones, but its VDDA takes twice as long to settle. That suggests
that the 64 rings, their tiles and trees put more on VDDA than today's c_vdda of 3 pF, and twice the flat
figure is already above the benches' 10 ns wait. The logic's settle wait must therefore come from the
flat array once it is drawn, and array_startup should then take that wait.

## Bench cost

CPU seconds of `/usr/bin/time signoff sim signoff/array.toml BENCH --corner tt,ss_cold,ff_hot -j 1`,
extracted:

| bench | runs | CPU seconds | commit |
|---|---|---|---|
| array_startup | 3 corners, 4 rows each | 73.5 | 3e4511d |
| array_edges | 3 corners at 2 supplies | 73.1 | 3e4511d |
| array_current | 3 corners, 4 rings each | 153.5 | bfc3474 |

In CI the current bench runs at tt and ss_cold only, the corners of its rows, and the whole configuration
took 233 CPU seconds (`signoff run signoff/array.toml -j 2` on commit 227ebdb, SIGNOFF PASS, with the
figures of the tables above).
