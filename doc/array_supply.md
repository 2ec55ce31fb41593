# Array start-up, edges and supply

A running ring in the flat extracted array costs about 19 times the core per simulated nanosecond, so the
array's benches with a running ring do not simulate all 64 rings. Each composes the leaves that one ring
exercises, all from their extracted layouts: the ring at tile 0 of its row with its tile_gate, the row's
tree, array_mux, the header and the slicer. The rest of the array enters as capacitors to VSS, from the
parameters of benches/array_load.inc: VDDA's capacitance, each control line at the kit buffer that drives
it, and the wires between the ring, its tile, its tree input, array_mux and the slicer. `make array-load`
writes the parameters from the drawn array (Rings in the array, section The composed path), and the benches
use only their names. The figures below use the file written on commit c20a13c.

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
tied to VSS. The slicer's count_clk carries the first counter flip-flop's clock pin (3 fF in the kit's
Liberty) and the array's wire from the slicer to its port (w_count_clk, 65 fF). The composition leaves out the other 63 rings, their tiles and the idle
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
starts. That edge reaches sliced 0.8 to 3.0 ns after row rises (slowest at ss_cold), so clear is released
5 ns after the selection, so that the counter does not take it. The logic must keep the same order with at least
this margin.

## Start-up

array_startup raises power with VDDA held at VSS by `.ic`, and then runs each row in turn. The figure is the
time from row rising (the end of the settle wait) to the first edge at sliced after run rises, which is a
rise for rows 0 and 2 and a fall for rows 1 and 3. Each run pauses as run starts to rise to read which way
sliced idles, and stops at that first edge. A run that reaches 62 ns (50 ns after the settle wait) without
it fails. The bench also prints how long VDDA takes to come within 1% of VDD after power rises, and the
selection edge of the rows that idle high.

Figures from `signoff run signoff/array.toml -j 4` on commit f69b216, leaves and kit buffers extracted,
which ended in SIGNOFF PASS:

| corner | VDDA within 1% | row 0 | row 1 | row 2 | row 3 | selection edge, rows 1 and 3 |
|---|---|---|---|---|---|---|
| tt | 4.29 ns | 14.80 ns | 15.31 ns | 11.29 ns | 12.19 ns | 1.25, 1.66 ns |
| ss_cold | 5.47 ns | 19.53 ns | 19.78 ns | 14.34 ns | 15.71 ns | 2.18, 2.96 ns |
| ff_hot | 3.55 ns | 12.29 ns | 12.91 ns | 9.94 ns | 10.82 ns | 0.83, 1.08 ns |

The row array_startup asks for at most 50 ns. The ALL rings are the slowest to start, because their first
edge travels once round five resistor-loaded stages. Each first edge includes the 6 ns from row to run.

## Edges

array_edges runs ring 16 (ring_single, the fastest ring type at every corner and crossing) for about five
periods and hands sliced to `scripts/waveform.py pulses` from 7 ns on. The row array_edges takes the
narrowest high or low pulse at 1.08 and 1.32 V at each corner, and asks for at least 200 ps. The
architecture aims at 600 ps.

Figures from the same run (commit f69b216, extracted):

| corner | ring at 1.08 V | narrowest pulse | ring at 1.32 V | narrowest pulse |
|---|---|---|---|---|
| tt | 199.8 MHz | 2226.0 ps | 271.4 MHz | 1816.0 ps |
| ss_cold | 173.6 MHz | 2718.1 ps | 250.6 MHz | 1861.0 ps |
| ff_hot | 228.0 MHz | 2037.5 ps | 290.9 MHz | 1635.0 ps |

At ff_hot and 1.32 V the half period is 1.72 ns and the narrower phase is 1635.0 ps, so the ring's own tap,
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
--corner ff_hot -j 1` on commit f69b216, extracted. Each entry is the VDD current, the header current and
the drop.

| corner | ring 0 | ring 8 | ring 16 | ring 40 |
|---|---|---|---|---|
| tt | 43.9 uA, 35.4 uA, 4.14 mV | 38.2 uA, 30.8 uA, 3.61 mV | 73.9 uA, 50.0 uA, 5.86 mV | 52.7 uA, 36.9 uA, 4.32 mV |
| ss_cold | 29.2 uA, 24.2 uA, 3.17 mV | 25.5 uA, 21.0 uA, 2.75 mV | 46.1 uA, 30.5 uA, 4.01 mV | 34.3 uA, 23.7 uA, 3.11 mV |
| ff_hot | 67.7 uA, 52.7 uA, 5.43 mV | 58.8 uA, 46.6 uA, 4.80 mV | 116.7 uA, 82.2 uA, 8.48 mV | 82.1 uA, 59.7 uA, 6.15 mV |

The row array_active_current asks for at most 250 uA at tt, and array_header_drop for at most 10.8 mV at
ss_cold. The largest header current is at ff_hot (82.2 uA), above the 60 uA the header was sized for, and
its drop of 8.48 mV there is 0.64% of 1.32 V. The drop leaves out the straps, about 2 mV more for the
farthest ring by hand (Array layout, section Supplies).

## Crossings

`make crossings` runs the three benches with signoff/crossings/array.toml at the crossings of
signoff/crossings/corners.toml. The figures below are from its loop, run by hand with `-j 4` and a run
folder of its own for each bench, on commit f69b216, extracted (467 CPU seconds for the three benches). The
edges bench sets 1.08 and 1.32 V at each crossing, so its slow_cold_high and slow_hot entries at 1.08 V are
those of ss_cold and of slow_hot.

| crossing | start-up, worst row | narrowest pulse, 1.08 / 1.32 V | VDD current, ring 16 | header drop, worst ring |
|---|---|---|---|---|
| slow_cold_high | 15.96 ns | 2718.1 / 1861.0 ps | 82.9 uA | 5.57 mV |
| fast_hot_low | 14.37 ns | 2037.5 / 1635.0 ps | 70.1 uA | 6.13 mV |
| slow_hot | 19.05 ns | 2667.1 / 2243.4 ps | 42.8 uA | 4.74 mV |
| slow_fast_passives | 18.49 ns | 2365.2 / 1843.2 ps | 48.6 uA | 4.24 mV |
| fast_slow_passives | 13.73 ns | 2254.4 / 1558.5 ps | 112.7 uA | 8.21 mV |

Every figure meets its row's limit at every crossing. ring_single is the fastest ring at each of them, and
draws the most. VDDA comes within 1% in 3.54 to 6.35 ns (slowest at slow_hot), and the selection edge
takes at most 2.96 ns (slow_fast_passives).

## Start-up of the flat array

`make array-startup-flat` runs benches/array_startup_flat.sp with signoff/recorded/array_flat.toml, outside
CI, at tt, ss_cold and ff_hot. The deck instances homtrap_array whole, with its ports as in
analog/homtrap_array.spice, and runs ring 0 (ALLN) and ring 40 (1P4C) in turn with the control sequence of
array_startup. Column lines 1 to 23 are tied to VSS. Figures from `signoff sim
signoff/recorded/array_flat.toml array_startup_flat --corner tt,ss_cold,ff_hot -j 3` on commit 79aac6a,
the whole array extracted flat (578 CPU seconds), next to the composed bench's rows 0 and 3 from the run on
f69b216:

| corner | VDDA within 1%, flat / composed | ring 0, flat / composed | ring 40, flat / composed |
|---|---|---|---|
| tt | 8.75 / 4.29 ns | 14.80 / 14.80 ns | 12.26 / 12.19 ns |
| ss_cold | 9.78 / 5.47 ns | 19.52 / 19.53 ns | 15.80 / 15.71 ns |
| ff_hot | 8.04 / 3.55 ns | 12.29 / 12.29 ns | 10.89 / 10.82 ns |

The first edges agree within 0.1 ns. VDDA takes about twice as long to come within 1% in the flat array,
because the rings' internal nodes charge through their load resistors, which a lumped c_vdda does not hold.
It still comes within 1% before the 10 ns wait ends at every corner, by 0.2 ns at ss_cold, so the logic's
settle wait should be counted from the flat figure with its own margin. ngspice prints "Too many
iterations without convergence" at each run's first pause, in the composed benches too; the runs then go
on from the pause with the operating point that gmin stepping found, and their figures agree, so we read
it as the message of the operating point's first Newton attempt (not traced in ngspice itself).

## Bench cost

CPU seconds of `/usr/bin/time signoff sim signoff/array.toml BENCH --corner tt,ss_cold,ff_hot -j 1`,
extracted:

| bench | runs | CPU seconds | commit |
|---|---|---|---|
| array_startup | 3 corners, 4 rows each | 73.5 | 3e4511d |
| array_edges | 3 corners at 2 supplies | 73.1 | 3e4511d |
| array_current | 3 corners, 4 rings each | 153.5 | bfc3474 |

In CI the current bench runs at tt and ss_cold only, the corners of its rows. The whole configuration, with
the trap and tile benches of Rings in the array, took 1,075 CPU seconds (`signoff run signoff/array.toml -j 4`
on commit f69b216, SIGNOFF PASS, with the figures of the tables above).
